"""model figures"""

import os
import re
import sys

import numpy as np

from homstack import measure, model, post
from homstack.bench import (FREQ, PIN_LOW, STEP_PERIODS, WINDOW, block_steps, check_start, driver_block,
                            gate_margin, relative, run, simulate, stack_block, step_levels, write_deck)

# The blocks' stepped runs live in homstack.bench, shared with driver_stress; block_steps,
# check_start, relative and step_levels stay this bench's names too.
__all__ = ["block_steps", "check_start", "relative", "step_levels"]

GRID_DB = 0.25
BACKOFF_DB = 6.0
SEED = 1

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def noise_density(path, r=model.R0):
    """Output noise density across the load, in dBm/Hz, from the noise analysis."""
    data = measure.read_wrdata(path, ["onoise_spectrum"])
    density = float(data["onoise_spectrum"][0])
    if not density > 0:
        raise ValueError(f"{path}: no output noise")
    return float(10 * np.log10(density ** 2 / r / 1e-3))


def poly_noise(path):
    """Each res_high_po body's share of the output noise; fails if any is missing or zero."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        header = handle.readline().split()
    names = [name for name in header if re.fullmatch(r"onoise_r\..*\.rbody", name, re.I)]
    if not names:
        raise ValueError(f"{path}: no poly resistor among the noise sources")
    shares = measure.read_wrdata(path, names)
    silent = [name for name in names if not float(shares[name][0]) > 0]
    if silent:
        raise ValueError(f"{path}: poly resistors make no noise: {', '.join(silent)}")
    return {name: float(shares[name][0]) for name in names}


def printed_figure(path, name):
    """A figure that a post printed into its log."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    values = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) == name:
                values.append(float(match.group(2)))
    if len(values) != 1 or not np.isfinite(values[0]):
        raise ValueError(f"{path}: no single finite {name}")
    return values[0]


def read_steps(path):
    """pcomp's step table: pin, pout and phase."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        rows = [line.strip().split(",") for line in handle if line.strip()]
    try:
        columns = [header.index(name) for name in ("pin_dbm", "pout_dbm", "phase_deg")]
        table = np.array([[float(row[index]) for index in columns] for row in rows])
    except (ValueError, IndexError):
        raise ValueError(f"{path}: garbled step table") from None
    if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled step table")
    return table[:, 0], table[:, 1], table[:, 2]


def covered(peak, top, what):
    """A record's peak must lie within the block's measured sweep."""
    if not (np.isfinite(peak) and peak <= top):
        raise ValueError(f"the record's {what} peak {peak:.4g} V lies past the sweep's top {top:.4g} V: "
                         "the block's sweep must reach the record's highest peak")


def stage_text(name, stage):
    return (f"{name} stage: g {stage.g:.5g} V/V, a {stage.a:.5g} /V2, b {stage.b:.5g} /V2, "
            f"vsat {stage.vsat:.5g} V, p {stage.p:.4g}, phase {np.degrees(stage.phase):.3f} deg, "
            f"alpha {stage.alpha:.5g} rad/V2, beta {stage.beta:.5g} /V2")


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" if not isinstance(value, str) else value
                                  for value in row) + "\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = []
    figures = []

    # driver block: source power against the stack gate
    driver_run = driver_block(folder, header, netlist)
    driver_rows, driver_op, pav = driver_run["rows"], driver_run["operating"], driver_run["pav"]
    driver_in = model.dbm_to_amplitude(pav)
    driver_out = driver_run["output"]
    driver = model.fit_stage(driver_in, driver_out)
    gate = np.abs(driver_out)

    # stack block: the gate stepped over what the driver reached, and past it
    stack_run = stack_block(folder, header, netlist, gate)
    stack_rows, stack_op = stack_run["rows"], stack_run["operating"]
    stack_in, stack_out = stack_run["input"], stack_run["output"]
    stack = model.fit_stage(stack_in, stack_out)
    stages = [driver, stack]

    # each block's own output P1dB: the driver's at the gate, the stack's at the load
    stack_drive, driver_p1db, stack_p1db = gate_margin(pav, gate, stack_in, stack_out)
    lines.append(f"at the stack gate: the stack's P1dB drive {stack_drive:.2f} dBm, the driver's output "
                 f"P1dB {driver_p1db:.2f} dBm, {driver_p1db - stack_drive:.2f} dB above it")

    # the cascade from -25 dBm to the top of the driver sweep
    points = int(round((pav[-1] - PIN_LOW) / GRID_DB)) + 1
    op1db, ampm, pin_at = model.p1db(stages, PIN_LOW, pav[-1], points)
    grid = np.linspace(PIN_LOW, pav[-1], points)
    cascade_pout, cascade_phase = model.compression(stages, grid)

    # the whole amplifier's own stepped transient, in a folder of its own
    pcomp_folder = os.path.join(folder, "pcomp")
    write_deck("benches/pcomp.sp", os.path.join(pcomp_folder, "run.sp"), header, netlist)
    simulate(os.path.join(pcomp_folder, "run.sp"))
    env = dict(os.environ, SIGNOFF_DIR=pcomp_folder, PYTHONPATH=ROOT)
    run([sys.executable, os.path.join(ROOT, "benches/pcomp.py")], ROOT,
        os.path.join(pcomp_folder, "post.log"), env)
    transistors = printed_figure(os.path.join(pcomp_folder, "post.log"), "op1db_dbm")
    pin_steps, pout_steps, phase_steps = read_steps(os.path.join(pcomp_folder, "pcomp_steps.csv"))
    error = measure.p1db_error_db(op1db, transistors)

    # seam: the driver block's gate against the whole amplifier's at the same source power
    whole = measure.distinct_times(measure.read_wrdata(
        os.path.join(pcomp_folder, "pcomp.data"), ["time", "v(pav)", "v(xpa.in)"]))
    lines.append("seam at the stack gate, driver block against the whole amplifier: "
                 "pin dBm, gate dB, gate phase deg, gate dc mV block / whole")
    by_level = {row["level"]: index for index, row in enumerate(driver_rows)}
    for level, _, t_end in measure.steps(whole["time"], whole["v(pav)"], FREQ, STEP_PERIODS):
        if level not in by_level:
            continue
        row, block = driver_rows[by_level[level]], driver_out[by_level[level]]
        phasor = measure.phasor(whole["time"], whole["v(xpa.in)"], FREQ, t_end, WINDOW)
        # the whole amplifier's source is sin(2 pi f t), a phasor at -90 degrees
        mean = measure.window_mean(whole["time"], whole["v(xpa.in)"], t_end, WINDOW, FREQ)
        lines.append(f"  {level:6.1f} {20 * np.log10(abs(block) / abs(phasor)):+7.3f} "
                     f"{measure.wrap_deg(np.degrees(np.angle(block / (phasor * 1j)))):+7.2f} "
                     f"{row['mean']['in'] * 1e3:8.2f} / {mean * 1e3:8.2f}")

    # bias nodes at the operating point and under the top step
    for name, operating, rows in (("driver", driver_op, driver_rows), ("stack", stack_op, stack_rows)):
        lines.append(f"{name} block bias, operating point / top step mean, mV: " + ", ".join(
            f"{node} {operating[node] * 1e3:.1f}/{rows[-1]['mean'][node] * 1e3:.1f}" for node in operating))
    drift = max(row["drift"] for row in driver_rows + stack_rows)
    lines.append(f"largest step drift in the blocks {drift:.4f} dB")

    # output noise of the whole amplifier, the poly resistors among its sources
    deck = write_deck("benches/model_noise.sp", os.path.join(folder, "model_noise.sp"), header, netlist)
    simulate(deck)
    noise = noise_density(os.path.join(folder, "model_noise.data"))
    shares = poly_noise(os.path.join(folder, "model_noise_devices.data"))
    lines.append(f"{len(shares)} poly resistor bodies make noise, the largest "
                 f"{max(shares.values()) * 1e9:.3f} nV/rtHz at the load")

    # ACLR: OFDM at 6 dB output back-off from the model's P1dB, noise floor added
    x, fs = model.ofdm(SEED)
    papr = model.papr_db(x)
    scale = model.drive_for_output(stages, x, op1db - BACKOFF_DB)
    peak_in = scale * np.max(np.abs(x))
    covered(peak_in, driver_in[-1], "input")
    covered(float(np.max(np.abs(driver(scale * x)))), float(np.max(stack_in)), "stack gate")
    y = model.add_noise(model.cascade(stages, scale * x), fs, noise, SEED)
    spectrum = model.aclr(y, fs)
    lines.append(f"OFDM record: peak input {model.amplitude_to_dbm(peak_in):.2f} dBm available, "
                 f"average output {op1db - BACKOFF_DB:.2f} dBm, lower {spectrum['lower_dbc']:.2f} dBc, "
                 f"upper {spectrum['upper_dbc']:.2f} dBc")
    lines.append(stage_text("driver", driver))
    lines.append(stage_text("stack", stack))
    lines.append(f"model input P1dB {pin_at:.3f} dBm")

    figures += [("p1db_err_db", error), ("op1db_dbm", op1db), ("aclr_dbc", spectrum["aclr_dbc"]),
                ("noise_dbm_hz", noise), ("ampm_deg", ampm), ("transistors_op1db_dbm", transistors),
                ("papr_db", papr), ("driver_p1db_dbm", driver_p1db), ("stack_p1db_dbm", stack_p1db)]

    # tables for the datasheet
    # pcomp's phases are against sin(2 pi f t) at the source: make them relative to it
    phase_steps = np.array([measure.wrap_deg(phase + 90.0) for phase in phase_steps])
    write_csv(os.path.join(folder, "model_transistors.csv"), ["pin_dbm", "pout_dbm", "gain_db", "phase_deg"],
              zip(pin_steps, pout_steps, pout_steps - pin_steps, phase_steps))
    write_csv(os.path.join(folder, "model_cascade.csv"), ["pin_dbm", "pout_dbm", "gain_db", "phase_deg"],
              zip(grid, cascade_pout, cascade_pout - grid, cascade_phase))
    rows = []
    for name, stage, amplitude, out in (("driver", driver, driver_in, driver_out),
                                        ("stack", stack, stack_in, stack_out)):
        fitted = stage(amplitude.astype(complex))
        for value, measured, fit in zip(amplitude, out, fitted):
            rows.append((name, value, abs(measured), np.degrees(np.angle(measured)), abs(fit),
                         np.degrees(np.angle(fit))))
    write_csv(os.path.join(folder, "model_blocks.csv"),
              ["block", "input_v", "output_v", "phase_deg", "fit_output_v", "fit_phase_deg"], rows)
    write_csv(os.path.join(folder, "aclr_spectrum.csv"), ["offset_hz", "psd_dbm_hz"],
              zip(spectrum["f"], spectrum["psd_dbm_hz"]))

    post.emit(lines, figures)


if __name__ == "__main__":
    post.run(main, "model")
