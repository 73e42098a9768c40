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

# runs, each in its own file, and the deck's parameter that sets each one's end
POWER_UP = ("idle_tran.data", "tup")
MISSING = ("idle_noref.data", "tnoref")

WINDOW_NS = 10
SETTLE_NS = 60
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


def complete_transient(path, data, t_end):
    # the supplies came up and the run reached its end with them still up
    t = data["time"]
    if abs(t[-1] - t_end) > 1e-12:
        raise ValueError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, not at {t_end * 1e9:.3f} ns")
    for supply in SUPPLIES:
        trace = data[supply]
        if trace.max() <= 0.5:
            raise ValueError(f"{path}: {supply} never comes up")
        if abs(trace[-1] - trace.max()) > TOLERANCE_V:
            raise ValueError(f"{path}: the run ends with {supply} at {trace[-1]:.4f} V, under its top")


def supply_power(data):
    return -data["vdd"] * data["vvdd#branch"] - data["vdrv"] * data["vvdrv#branch"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    netlist.require_nets(deck, list(BIAS) + list(SUPPLIES) + list(CHAIN))
    ends = dict(zip((POWER_UP[1], MISSING[1]), netlist.deck_params(deck, [POWER_UP[1], MISSING[1]])))

    # power-up run: settled window at its end
    path = POWER_UP[0]
    tran = measure.read_wrdata(os.path.join(folder, path), ["time"] + list(CURRENTS) + list(SUPPLIES) + list(BIAS))
    complete_transient(path, tran, ends[POWER_UP[1]])
    t = tran["time"]
    start, stop = window(t, tran["vdd"])
    power = supply_power(tran)
    pq = measure.time_average(t, power, start, stop)
    before = measure.time_average(t, power, start - WINDOW_NS * 1e-9, start)
    zeros = np.zeros_like(t)
    vds = []
    for source, drain in zip(CHAIN, CHAIN[1:]):
        vd = zeros if drain in measure.GROUND else tran[drain]
        vs = zeros if source in measure.GROUND else tran[source]
        vds.append(measure.time_average(t, vd - vs, start, stop))

    # bias nodes at the window against the operating point
    point = measure.read_wrdata(os.path.join(folder, "idle_op.data"), list(BIAS))
    print(f"window {start * 1e9:.0f} to {stop * 1e9:.0f} ns; pq moved {1e3 * (pq - before):+.3f} mW from the window before")
    for node in BIAS:
        settled = float(np.interp(stop, t, tran[node]))
        print(f"  {node:16s} {settled:8.4f} V at {stop * 1e9:.0f} ns, {point[node][0]:8.4f} V at the operating point")

    # supply power at the end of the microsecond with no reference
    path = MISSING[0]
    data = measure.read_wrdata(os.path.join(folder, path), ["time"] + list(CURRENTS) + list(SUPPLIES))
    complete_transient(path, data, ends[MISSING[1]])
    start_missing, stop_missing = window(data["time"], data["vdd"])
    missing = measure.time_average(data["time"], supply_power(data), start_missing, stop_missing)

    print(f"pq_mw = {pq * 1e3:.3f}")
    print(f"p_noref_mw = {missing * 1e3:.3f}")
    for number, value in enumerate(vds, start=1):
        print(f"vds{number}_v = {value:.4f}")


if __name__ == "__main__":
    post.run(main, "idle")
