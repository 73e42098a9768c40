"""idle figures"""

import math
import os

import numpy as np

from homstack import measure, netlist, post

WINDOW_NS = 10
SETTLE_NS = 60
STACK = ("xpa.xstack.xm1", "xpa.xstack.xm2", "xpa.xstack.xm3", "xpa.xstack.xm4")
BIAS = ("xpa.in", "xpa.g", "xpa.d", "xpa.out", "xpa.xstack.n1", "xpa.xstack.n2", "xpa.xstack.n3",
        "xpa.xstack.g2", "xpa.xstack.g3", "xpa.xstack.g4", "xpa.vbs", "xpa.vg2", "xpa.vg3", "xpa.vg4",
        "xpa.vbd", "xpa.vcas")
SUPPLIES = ("time", "vdd", "vdrv", "vvdd#branch", "vvdrv#branch")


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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    devices = netlist.mos_devices(os.path.join(folder, "run.sp"))
    names = netlist.terminal_nodes(devices)
    stack = {device[0]: device for device in devices if device[0] in STACK}
    if len(stack) != len(STACK):
        raise ValueError("stack devices not found in run.sp")

    # settled window after power-up
    columns = list(dict.fromkeys(list(SUPPLIES) + names + list(BIAS)))
    tran = measure.read_wrdata(os.path.join(folder, "idle_tran.data"), columns)
    t = tran["time"]
    start, stop = window(t, tran["vdd"])
    power = -tran["vdd"] * tran["vvdd#branch"] - tran["vdrv"] * tran["vvdrv#branch"]
    pq = measure.time_average(t, power, start, stop)
    before = measure.time_average(t, power, start - WINDOW_NS * 1e-9, start)
    zeros = np.zeros_like(t)
    vds = []
    for name in STACK:
        _, drain, _, source, _ = stack[name]
        vd = zeros if drain in measure.GROUND else tran[drain]
        vs = zeros if source in measure.GROUND else tran[source]
        vds.append(measure.time_average(t, vd - vs, start, stop))

    # bias nodes at the window against the operating point
    point = measure.read_wrdata(os.path.join(folder, "idle_op.data"), list(BIAS))
    print(f"window {start * 1e9:.0f} to {stop * 1e9:.0f} ns; pq moved {1e3 * (pq - before):+.3f} mW from the window before")
    for node in BIAS:
        settled = float(np.interp(stop, t, tran[node]))
        print(f"  {node:16s} {settled:8.4f} V at {stop * 1e9:.0f} ns, {point[node][0]:8.4f} V at the operating point")

    # worst terminal pair over the power-up
    worst = (*measure.vmax({node: tran[node] for node in names}, devices), "power-up")

    print(f"pq_mw = {pq * 1e3:.3f}")
    for number, value in enumerate(vds, start=1):
        print(f"vds{number}_v = {value:.4f}")
    print(f"vmax_ramp_v = {worst[0]:.4f}")
    print(f"vmax_ramp at {worst[1]} {worst[2]} in {worst[3]}")


if __name__ == "__main__":
    post.run(main, "idle")
