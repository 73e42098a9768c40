"""loop figures"""

import os

from homstack import loop, measure, post
from homstack.bench import simulate, write_deck

SUBCIRCUIT = "bias"
INSTANCE = "xpa.xbias"
# a 0 V source and a 0 A source leave the operating point as it was
OP_AGREEMENT = 1e-4

# each loop's cut: the one MOS of the bias with these nets, its gate pin probed
# A cut's margin holds only where the circuit that the cut leaves is stable by itself. With cc
# wired to nr (the oscillation fault) the cut at xnr's gate leaves t, the follower, vbs, cc, nr
# and xnc closed, and reads 16-36 degrees while the amplifier oscillates; the follower's cut
# reads -12 to -29 (this bench on the patched schematic at the five corners). So every loop is
# cut, and the smallest margin is judged.
PROBES = (
    ("main", "xnr's gate: vbs, nr, xnc, t, back to vbs by the follower and by cc with rtv",
     {"gate": "vbs", "drain": "nr"}),
    ("local", "the follower's gate: t, vbs, cc with rtv, and the main loop, back to t",
     {"gate": "t", "source": "vbs"}),
    ("stack", "xnc's gate: vg2, t, vbs, M1, n1, M2's gate, back to the vg2 tap",
     {"gate": "vg2", "drain": "t", "source": "nr"}),
)
OP_NODES = ["v(xpa.vbs)", "v(xpa.xbias.t)", "v(xpa.nr)", "v(xpa.vg2)", "v(xpa.vg3)", "v(xpa.vg4)",
            "v(xpa.xbias.p)", "v(xpa.xbias.rep)", "v(xpa.vbd)", "v(xpa.vcas)", "v(xpa.in)", "v(xpa.n1)",
            "v(xpa.xbias.loop_probe_gate)"]


def probe(folder, header, text, name, nets):
    """One loop's copy of the netlist, probed at its gate, simulated: op and T."""
    copy, device = loop.cut_gate(text, SUBCIRCUIT, **nets)
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    cells = os.path.join(run_folder, "cells.spice")
    with open(cells, "w") as handle:
        handle.write(copy)
    deck = write_deck("benches/loop.sp", os.path.join(run_folder, "loop.sp"), header, cells)
    simulate(deck)
    operating = measure.read_wrdata(os.path.join(run_folder, "loop_op.data"), OP_NODES)
    operating = {node: float(values[0]) for node, values in operating.items()}
    f, t = loop.loop_gain(os.path.join(run_folder, "loop_voltage.data"),
                          os.path.join(run_folder, "loop_current.data"), INSTANCE)
    return device, operating, f, t


def loop_lines(name, about, device, figures):
    lines = [f"{name} loop, cut at {device} ({about}):",
             f"  T at {figures['f0'] / 1e3:.0f} kHz {figures['t0_db']:+.2f} dB at {figures['t0_phase_deg']:+.1f} deg"]
    if not figures["unity"]:
        lines.append(f"  |T| never reaches 1: it peaks at {figures['peak_db']:+.2f} dB at "
                     f"{figures['peak_f'] / 1e6:.4g} MHz, so the loop has no phase margin and stays out of pm_deg")
        return lines
    for crossing in figures["unity"]:
        lines.append(f"  |T| = 1 at {crossing['f'] / 1e6:.4g} MHz, phase {crossing['phase_deg']:+.1f} deg, "
                     f"margin {crossing['pm_deg']:.1f} deg")
    for crossing in figures["gain"]:
        lines.append(f"  phase at an odd multiple of 180 deg at {crossing['f'] / 1e6:.4g} MHz, "
                     f"|T| {-crossing['gm_db']:+.2f} dB")
    if figures["gm_db"] is None:
        lines.append("  no phase crossing above the last unity crossing: no gain margin within the sweep")
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()

    lines = []
    figures = []
    operating_points = {}
    margins = {}
    for name, about, nets in PROBES:
        device, operating, f, t = probe(folder, header, text, name, nets)
        operating_points[name] = operating
        summary = loop.summary(f, t)
        summary["f0"] = float(f[0])
        lines += loop_lines(name, about, device, summary)
        figures.append((f"{name}_t0_db", summary["t0_db"]))
        # A loop whose |T| never reaches 1 has no phase margin: its peak is printed and it
        # stays out of pm_deg, which fails if no loop crosses.
        if summary["unity"]:
            margins[name] = summary["pm_deg"]
            figures += [(f"{name}_pm_deg", summary["pm_deg"]), (f"{name}_ugf_mhz", summary["ugf"] / 1e6)]
            if summary["gm_db"] is not None:
                figures.append((f"{name}_gm_db", summary["gm_db"]))
        else:
            figures.append((f"{name}_peak_db", summary["peak_db"]))

    # the probes change nothing at dc: every copy sits at one operating point
    reference = operating_points[PROBES[0][0]]
    for name, operating in operating_points.items():
        apart = max(abs(operating[node] - reference[node]) for node in OP_NODES[:-1])
        if apart > OP_AGREEMENT:
            raise ValueError(f"the {name} copy's operating point lies {apart * 1e3:.3f} mV from the main copy's")
    lines.append("operating point, V: " + ", ".join(
        f"{node[2:-1].split('.')[-1]} {reference[node]:.4f}" for node in OP_NODES[:-1]))

    if not margins:
        raise ValueError("no loop's |T| reaches 1: nothing to judge")
    worst = min(margins, key=margins.get)
    lines.append(f"smallest phase margin: the {worst} loop's")
    figures.append(("pm_deg", margins[worst]))

    post.emit(lines, figures)


if __name__ == "__main__":
    post.run(main, "loop")
