"""idle figures"""

import math
import os

import numpy as np

from homstack import measure, netlist, post

# probe names
# The stack's inner nets n1-n3 are stack ports, so they live at the amplifier's level.
STACK_CELL = "xpa.xstack"
INNER = "xpa"
CHAIN = ("0", f"{INNER}.n1", f"{INNER}.n2", f"{INNER}.n3", "xpa.out")
BIAS = ("xpa.in", "xpa.g", "xpa.d", "xpa.out", f"{INNER}.n1", f"{INNER}.n2", f"{INNER}.n3",
        f"{STACK_CELL}.g2", f"{STACK_CELL}.g3", f"{STACK_CELL}.g4", "xpa.vbs", "xpa.vg2", "xpa.vg3",
        "xpa.vg4", "xpa.vbd", "xpa.vcas", "xpa.xcompensator.tap",
        "xpa.shift")
SUPPLIES = ("vdd", "vdrv")
CURRENTS = ("vvdd#branch", "vvdrv#branch")

# runs, each in its own file: transients against time, sweeps against the swept supply
TRANSIENTS = (("idle_tran.data", "power-up and ramp-down"),
              ("idle_late.data", "late reference, held through the ramp-down"),
              ("idle_noref.data", "reference missing for a microsecond"))
MISSING = "idle_noref.data"
SWEEPS = (("idle_dc_vdd_0.data", "vdd swept, vdrv at 0", "vdd", "vdrv", "zero"),
          ("idle_dc_vdd_top.data", "vdd swept, vdrv at its top", "vdd", "vdrv", "top"),
          ("idle_dc_vdrv_0.data", "vdrv swept, vdd at 0", "vdrv", "vdd", "zero"),
          ("idle_dc_vdrv_top.data", "vdrv swept, vdd at its top", "vdrv", "vdd", "top"))

WINDOW_NS = 10
SETTLE_NS = 60
# each transient follows the circuit this long after both supplies reach zero
AFTER_NS = 20
TOLERANCE_V = 1e-6


def window(t, vdd):
    # the last whole nanoseconds with the supply at its top
    top = vdd.max()
    high = np.flatnonzero(vdd >= top - 1e-4)
    t_up, t_down = t[high[0]], t[high[-1]]
    stop = min(math.floor(t_down * 1e9 + 1e-6) * 1e-9, t_down)
    start = stop - WINDOW_NS * 1e-9
    if start < t_up + SETTLE_NS * 1e-9:
        raise ValueError(f"window at {start * 1e9:.0f} ns is less than {SETTLE_NS} ns after the supplies are up")
    return start, stop


def complete_transient(path, data):
    # the supplies went up, came down to zero, and the run went on past it
    t = data["time"]
    for supply in SUPPLIES:
        trace = data[supply]
        if trace.max() <= 0.5:
            raise ValueError(f"{path}: {supply} never comes up")
        if abs(trace[-1]) > TOLERANCE_V:
            raise ValueError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns with {supply} at {trace[-1]:.4f} V")
    zero = max(t[np.flatnonzero(np.abs(data[supply]) > TOLERANCE_V)[-1]] for supply in SUPPLIES)
    if t[-1] - zero < AFTER_NS * 1e-9 - 1e-12:
        raise ValueError(f"{path}: the run stops {(t[-1] - zero) * 1e9:.3f} ns after the supplies reach zero")


def complete_sweep(path, data, swept, held, level, tops):
    # the swept supply from zero to its top, the other held where the run says
    trace = data[swept]
    if abs(trace[0]) > TOLERANCE_V or abs(trace[-1] - tops[swept]) > TOLERANCE_V:
        raise ValueError(f"{path}: {swept} runs {trace[0]:.4f} to {trace[-1]:.4f} V, not 0 to {tops[swept]:.4f} V")
    if np.any(np.diff(trace) <= 0):
        raise ValueError(f"{path}: {swept} does not rise at every point")
    target = 0.0 if level == "zero" else tops[held]
    if np.max(np.abs(data[held] - target)) > TOLERANCE_V:
        raise ValueError(f"{path}: {held} is not held at {target:.4f} V")


def worst_pair(traces, devices, scale):
    # worst terminal pair and where on the scale it falls
    value, device, pair = measure.vmax(traces, devices)
    terminals = dict(zip("dgsb", next(d[1:] for d in devices if d[0] == device)))

    def node(name):
        return np.zeros_like(scale) if name.lower() in measure.GROUND else traces[name]

    index = int(np.argmax(np.abs(node(terminals[pair[0]]) - node(terminals[pair[1]]))))
    return value, device, pair, float(scale[index])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    devices = netlist.mos_devices(deck, list(BIAS) + list(SUPPLIES))
    netlist.stack_devices(devices, CHAIN)
    names = netlist.terminal_nodes(devices)
    columns = list(dict.fromkeys(list(SUPPLIES) + names + list(BIAS)))

    # power-up run: settled window before the ramp-down
    path, label = TRANSIENTS[0]
    tran = measure.read_wrdata(os.path.join(folder, path), ["time"] + list(CURRENTS) + columns)
    complete_transient(path, tran)
    t = tran["time"]
    start, stop = window(t, tran["vdd"])
    power = -tran["vdd"] * tran["vvdd#branch"] - tran["vdrv"] * tran["vvdrv#branch"]
    pq = measure.time_average(t, power, start, stop)
    before = measure.time_average(t, power, start - WINDOW_NS * 1e-9, start)
    zeros = np.zeros_like(t)
    vds = []
    for source, drain in zip(CHAIN, CHAIN[1:]):
        vd = zeros if drain in measure.GROUND else tran[drain]
        vs = zeros if source in measure.GROUND else tran[source]
        vds.append(measure.time_average(t, vd - vs, start, stop))
    tops = {supply: float(tran[supply].max()) for supply in SUPPLIES}

    # bias nodes at the window against the operating point
    point = measure.read_wrdata(os.path.join(folder, "idle_op.data"), list(BIAS))
    print(f"window {start * 1e9:.0f} to {stop * 1e9:.0f} ns; pq moved {1e3 * (pq - before):+.3f} mW from the window before")
    for node in BIAS:
        settled = float(np.interp(stop, t, tran[node]))
        print(f"  {node:16s} {settled:8.4f} V at {stop * 1e9:.0f} ns, {point[node][0]:8.4f} V at the operating point")

    # worst terminal pair in every run
    results = []
    for path, label in TRANSIENTS:
        data = tran if path == TRANSIENTS[0][0] else measure.read_wrdata(
            os.path.join(folder, path), ["time"] + list(CURRENTS) + columns)
        complete_transient(path, data)
        if path == MISSING:
            # supply power at the end of the microsecond with no reference
            start_missing, stop_missing = window(data["time"], data["vdd"])
            power_missing = -data["vdd"] * data["vvdd#branch"] - data["vdrv"] * data["vvdrv#branch"]
            missing = measure.time_average(data["time"], power_missing, start_missing, stop_missing)
        value, device, pair, at = worst_pair({node: data[node] for node in names}, devices, data["time"])
        results.append((value, device, pair, f"{label} at {at * 1e9:.2f} ns"))
    for path, label, swept, held, level in SWEEPS:
        data = measure.read_wrdata(os.path.join(folder, path), columns)
        complete_sweep(path, data, swept, held, level, tops)
        value, device, pair, at = worst_pair({node: data[node] for node in names}, devices, data[swept])
        results.append((value, device, pair, f"{label} at {swept} = {at:.3f} V"))
    for value, device, pair, where in results:
        print(f"  {value:.4f} V on {device} {pair}: {where}")
    worst = max(results, key=lambda result: result[0])

    print(f"pq_mw = {pq * 1e3:.3f}")
    print(f"p_noref_mw = {missing * 1e3:.3f}")
    for number, value in enumerate(vds, start=1):
        print(f"vds{number}_v = {value:.4f}")
    print(f"vmax_ramp_v = {worst[0]:.4f}")
    print(f"vmax_ramp at {worst[1]} {worst[2]} in {worst[3]}")


if __name__ == "__main__":
    post.run(main, "idle")
