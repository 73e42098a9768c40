"""driver_stress figures"""

import os

import numpy as np

from homstack import measure, model, netlist, post
from homstack.bench import driver_block, gate_margin, stack_block, step_levels, write_deck

# the model's driver block from -25 dBm, as the model bench steps it up to +8 dBm, and on in
# 1 dB steps to +14 dBm, past the driver block's own 3 dB compression at every corner
LEVELS = [-25.0, -19.0, -15.0, -12.0] + [float(level) for level in range(-11, 15)]
COMPRESSION_DB = 3.0
# the blocks judged, by instance path in the driver block's deck, so that their devices are
# found however an extraction names and splits them
DRIVER = "xdriver"
COMPENSATOR = "xcompensator"
BIAS_NODES = ["g", "d", "vcas", "in", "vbs", "vbd"]


def block_devices(devices, instance):
    """The MOS devices under one instance path, as netlist.mos_devices gives them."""
    found = [device for device in devices if device[0].lower().startswith(instance.lower() + ".")]
    if not found:
        raise ValueError(f"no MOS device under {instance}")
    return found


def compression_step(pav_dbm, gate_v, compression=COMPRESSION_DB):
    """The first step whose gate voltage gain lies compression dB or more under the lowest
    step's, and each step's compression in dB; a sweep that never gets there fails."""
    pav = np.asarray(pav_dbm, dtype=float)
    gate = np.asarray(gate_v, dtype=float)
    if pav.ndim != 1 or pav.size < 2 or gate.shape != pav.shape:
        raise ValueError("need at least two steps of drive and gate amplitude, of equal length")
    if not (np.all(np.isfinite(pav)) and np.all(np.isfinite(gate)) and np.all(gate > 0)):
        raise ValueError("a drive or a gate amplitude is not finite and positive")
    if np.any(np.diff(pav) <= 0):
        raise ValueError("the drive does not rise")
    gain = 20 * np.log10(gate) - pav
    lost = gain[0] - gain
    # a hair of rounding is no step short of compression
    past = np.flatnonzero(lost >= compression - 1e-9)
    if past.size == 0:
        raise ValueError(f"the sweep ends at {lost[-1]:.2f} dB of compression, short of {compression:g} dB")
    return int(past[0]), lost


def step_stress(t, traces, devices, ends):
    """Each step's largest terminal-pair voltage of the devices, as measure.vmax gives it, over
    its own time points: those after the step before it ended, up to its own end."""
    t = np.asarray(t, dtype=float)
    ends = [float(end) for end in ends]
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time points are not rising")
    if not ends or np.any(np.diff(ends) <= 0) or ends[-1] > t[-1]:
        raise ValueError("step ends do not rise within the run")
    rows = []
    start = -np.inf
    for end in ends:
        inside = (t > start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the step ending at {end:.4g} s holds fewer than two time points")
        rows.append(measure.vmax({name: np.asarray(trace)[inside] for name, trace in traces.items()}, devices))
        start = end
    return rows


def worst(rows):
    """The largest of step_stress's rows, and its step."""
    if not rows:
        raise ValueError("no steps")
    index = max(range(len(rows)), key=lambda step: rows[step][0])
    return index, rows[index]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    lines = []

    def levels(text):
        return step_levels(text, LEVELS, name="vpav")

    # the devices of the two blocks judged, from the deck as it will run
    probe = write_deck("benches/model_driver.sp", os.path.join(folder, "devices.sp"), header, cells,
                       replace=levels)
    devices = netlist.mos_devices(probe)
    driver_devices = block_devices(devices, DRIVER)
    compensator_devices = block_devices(devices, COMPENSATOR)
    nodes = netlist.terminal_nodes(driver_devices + compensator_devices)

    # the driver block stepped past its own 3 dB compression at the stack gate
    run = driver_block(folder, header, cells, replace=levels, nodes=nodes)
    pav, rows = run["pav"], run["rows"]
    if not np.allclose(pav, LEVELS):
        raise ValueError(f"the driver block ran {len(pav)} steps, not the {len(LEVELS)} levels written")
    gate = np.abs(run["output"])
    last, lost = compression_step(pav, gate)

    data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, "model_driver.data"),
                                                      ["time"] + [f"v({node})" for node in nodes]))
    traces = {node: data[f"v({node})"] for node in nodes}
    ends = [row["end"] for row in rows[:last + 1]]
    driver_rows = step_stress(data["time"], traces, driver_devices, ends)
    compensator_rows = step_stress(data["time"], traces, compensator_devices, ends)

    lines.append("driver block, steps up to the first at 3 dB compression: pav dBm, gate dBm, "
                 "compression dB, driver V (device pair), compensator V (device pair)")
    for step in range(last + 1):
        (dv, dd, dp), (cv, cd, cp) = driver_rows[step], compensator_rows[step]
        lines.append(f"  {pav[step]:6.1f} {model.amplitude_to_dbm(gate[step]):7.2f} {lost[step]:+6.2f} "
                     f"{dv:7.4f} ({dd} {dp}) {cv:7.4f} ({cd} {cp})")
    step, (vmax_v, device, pair) = worst(driver_rows)
    lines.append(f"driver vmax at {device} {pair}, step at {pav[step]:.1f} dBm")
    step, (compensator_v, device, pair) = worst(compensator_rows)
    lines.append(f"compensator vmax at {device} {pair}, step at {pav[step]:.1f} dBm")
    lines.append("driver block bias, operating point / mean over the 3 dB step, mV: " + ", ".join(
        f"{node} {run['operating'][node] * 1e3:.1f}/{rows[last]['mean'][node] * 1e3:.1f}" for node in BIAS_NODES))
    drift = max(row["drift"] for row in rows[:last + 1])
    lines.append(f"largest step drift up to the 3 dB step {drift:.4f} dB")

    # R4: the stack block driven over the gate amplitudes that the driver reached
    stack = stack_block(folder, header, cells, gate[:last + 1])
    stack_drive, driver_p1db, stack_p1db = gate_margin(pav, gate, stack["input"], stack["output"])
    lines.append(f"at the stack gate: the stack's P1dB drive {stack_drive:.2f} dBm, the driver's output "
                 f"P1dB {driver_p1db:.2f} dBm, {driver_p1db - stack_drive:.2f} dB above it")

    post.emit(lines, [("vmax_v", vmax_v), ("compensator_vmax_v", compensator_v),
                      ("gate_margin_db", driver_p1db - stack_drive), ("compression_db", float(lost[last])),
                      ("pav_3db_dbm", float(pav[last])), ("driver_p1db_dbm", driver_p1db),
                      ("stack_drive_dbm", stack_drive), ("stack_p1db_dbm", stack_p1db)])


if __name__ == "__main__":
    post.run(main, "driver_stress")
