"""pcomp figures"""

import os

import numpy as np

from homstack import measure, netlist, post

FREQ = 3.5e9
STEP_PERIODS = 40
WINDOW = 12
OP_TOLERANCE = 1e-3

CHAIN = ["0", "xpa.n1", "xpa.n2", "xpa.n3", "xpa.out"]
WELLS = ["xpa.n1", "xpa.n2", "xpa.n3", "xpa.out", "xpa.dnw"]
NODES = ["vdd", "vdrv", "iref", "xpa.g", "xpa.d", "xpa.vcas", "xpa.x", "xpa.in",
         "xpa.n1", "xpa.n2", "xpa.n3", "xpa.out", "xpa.xstack.g2",
         "xpa.xstack.g3", "xpa.xstack.g4", "xpa.vbs", "xpa.vbd", "xpa.vg2", "xpa.vg3", "xpa.vg4",
         "xpa.xbias.p", "xpa.xbias.rep", "xpa.xbias.t", "xpa.nr", "xpa.dnw",
         "xpa.xcompensator.tap", "xpa.shift"]


def measure_step(t, data, traces, pin, t_end):
    later = measure.phasor(t, data["v(pout)"], FREQ, t_end, WINDOW)
    earlier = measure.phasor(t, data["v(pout)"], FREQ, t_end - WINDOW / FREQ, WINDOW)
    supply = (-measure.window_mean(t, traces["vdd"] * data["i(vvdd)"], t_end, WINDOW, FREQ)
              - measure.window_mean(t, traces["vdrv"] * data["i(vvdrv)"], t_end, WINDOW, FREQ))
    row = {"pin": pin, "t_end": t_end, "pout": float(measure.power_dbm(later)),
           "phase": float(np.degrees(np.angle(later))), "drift": measure.drift_db(earlier, later),
           "pdc": supply}

    # stack drain-source swing and least value
    for index, (source, drain) in enumerate(zip(CHAIN, CHAIN[1:]), start=1):
        vds = traces[drain] - (traces[source] if source != "0" else 0.0)
        row[f"amp{index}"] = abs(measure.phasor(t, vds, FREQ, t_end, WINDOW))
        row[f"min{index}"] = measure.window_min(t, vds, t_end, WINDOW, FREQ)

    # bias still moving between the two windows
    shifts = [(abs(measure.window_mean(t, traces[node], t_end, WINDOW, FREQ)
                   - measure.window_mean(t, traces[node], t_end - WINDOW / FREQ, WINDOW, FREQ)), node)
              for node in NODES if node not in ("vdd", "vdrv")]
    row["bias_shift"], row["bias_node"] = max(shifts)
    return row


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(folder, "run.sp")

    # every probed net in the deck, and a stack device between each pair of the chain
    devices = netlist.mos_devices(deck, NODES + CHAIN + ["pav", "pout"])
    netlist.stack_devices(devices, CHAIN)

    columns = [f"v({node})" for node in NODES]
    operating = measure.read_wrdata(os.path.join(folder, "pcomp_op.data"), columns)
    data = measure.read_wrdata(os.path.join(folder, "pcomp.data"),
                               ["time", "v(pav)", "v(pout)", "i(vvdd)", "i(vvdrv)"] + columns)
    data = measure.distinct_times(data)
    t = data["time"]
    traces = {node: data[f"v({node})"] for node in NODES}
    lines = []
    figures = []

    # the transient must start from the converged operating point
    start = max(abs(float(operating[f"v({node})"][0]) - traces[node][0]) for node in NODES)
    if start > OP_TOLERANCE:
        raise ValueError(f"the transient starts {start * 1e3:.1f} mV off the operating point")
    lines.append(f"transient start against the operating point: {start * 1e3:.4f} mV")

    # one DFT window a step, against the window before it
    table = [measure_step(t, data, traces, pin, t_end) 
             for pin, _, t_end in measure.steps(t, data["v(pav)"], FREQ, STEP_PERIODS)]
    pin = np.array([row["pin"] for row in table])
    pout = np.array([row["pout"] for row in table])
    gain = pout - pin
    pdc = np.array([row["pdc"] for row in table])
    pae = measure.pae_pct(1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10), pdc)
    lines.append(f"{'pin':>6s} {'pout':>7s} {'gain':>7s} {'phase':>8s} {'pdc_mw':>7s} {'pae':>6s} "
                 f"{'drift':>7s} {'bias_mv':>7s}   vds amplitude 1-4")
    for row, step_gain, step_pae in zip(table, gain, pae):
        amplitudes = " ".join(f"{row[f'amp{i}']:.3f}" for i in range(1, 5))
        lines.append(f"{row['pin']:6.1f} {row['pout']:7.3f} {step_gain:7.3f} {row['phase']:8.2f} "
                     f"{row['pdc'] * 1e3:7.2f} {step_pae:6.2f} {row['drift']:7.4f} "
                     f"{row['bias_shift'] * 1e3:7.3f}   {amplitudes}")

    # unjudged
    drift = max(table, key=lambda row: row["drift"])
    shift = max(table, key=lambda row: row["bias_shift"])
    lines.append(f"step drift largest at {drift['pin']:.1f} dBm")
    lines.append(f"bias shift between windows largest at {shift['bias_node']}, "
                 f"{shift['bias_shift'] * 1e3:.3f} mV at {shift['pin']:.1f} dBm")
    figures.append(("step_drift_db", drift["drift"]))
    figures.append(("gain_db", gain[0]))
    figures.append(("psat_dbm", np.max(pout)))

    # up to the first step at or past 3 dB compression
    past3 = np.flatnonzero(gain <= gain[0] - 3.0)
    if past3.size:
        until = t <= table[past3[0]]["t_end"]
        value, device, pair = measure.vmax({node: trace[until] for node, trace in traces.items()},
                                           devices)
        lines.append(f"vmax over {len(devices)} MOS at {device} {pair}, "
                     f"steps up to {table[past3[0]]['pin']:.1f} dBm")
        figures.append(("vmax_v", value))
        figures.append(("vwell_v", max(float(np.max(np.abs(traces[node][until]))) for node in WELLS)))
    else:
        lines.append("vmax_v and vwell_v not given: the sweep never reached 3 dB compression")

    # at the output 1 dB compression point
    if np.any(gain[1:] <= gain[0] - 1.0):
        pin_at, pout_at = measure.p1db(pin, pout)
        lines.append(f"input P1dB {pin_at:.3f} dBm")
        figures.append(("op1db_dbm", pout_at))
        figures.append(("pae_pct", measure.interp_at(pin, pae, pin_at)))
        figures.append(("ampm_deg", measure.ampm_deg([row["phase"] for row in table], pin, pin_at)))
        figures.append(("ampm_excursion_deg",
                        measure.ampm_excursion_deg([row["phase"] for row in table], pin, pin_at)))
        for index in range(1, 5):
            figures.append((f"vds{index}_amp_v",
                            measure.interp_at(pin, [row[f"amp{index}"] for row in table], pin_at)))
        for index in range(1, 5):
            figures.append((f"vds{index}_min_v",
                            measure.interp_at(pin, [row[f"min{index}"] for row in table], pin_at)))
    else:
        lines.append("op1db_dbm, pae_pct, ampm_deg, ampm_excursion_deg and vds not given: "
                     "the sweep never reached 1 dB compression")

    # the step table for the datasheet's curves and the model bench's comparison
    with open(os.path.join(folder, "pcomp_steps.csv"), "w") as out:
        out.write("pin_dbm,pout_dbm,gain_db,phase_deg,pdc_w,pae_pct,drift_db\n")
        for row, step_gain, step_pae in zip(table, gain, pae):
            out.write(f"{row['pin']:.3f},{row['pout']:.5f},{step_gain:.5f},{row['phase']:.4f},"
                      f"{row['pdc']:.6e},{step_pae:.4f},{row['drift']:.5f}\n")

    post.emit(lines, figures)


if __name__ == "__main__":
    post.run(main, "pcomp")
