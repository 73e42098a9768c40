"""vswr figures"""

import os

import numpy as np

from homstack import measure, netlist, post

WINDOW_PERIODS = 20
LIMIT_V = 1.98
PARAMS = ("freq", "tstep", "nstep", "pstart", "pstep", "rl", "xl")
STEPS = "vswr_steps.csv"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    freq, tstep, nstep, pstart, pstep, rl, xl = netlist.deck_params(deck, PARAMS)
    with open(os.path.join(folder, "run.log")) as handle:
        if "transient op" in handle.read().lower():
            raise ValueError("the operating point did not converge")

    # every MOS of the amplifier as it was run, stack, driver and bias
    devices = netlist.mos_devices(deck, ["pout"])
    nodes = netlist.terminal_nodes(devices)
    data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, "vswr.data"), ["time", "pout"] + nodes))
    t = data["time"]
    steps = int(round(nstep))
    worst = measure.step_vmax(t, {node: data[node] for node in nodes}, devices, tstep, steps)

    # power into the load at the end of each step
    load = complex(rl, xl)
    rows = []
    for step, (value, device, pair) in enumerate(worst):
        voltage = measure.phasor(t, data["pout"], freq, min((step + 1) * tstep, t[-1]), WINDOW_PERIODS)
        delivered = abs(voltage / load) ** 2 * rl / 2
        rows.append((pstart + step * pstep, 10 * np.log10(delivered / 1e-3), value, device, pair))

    # the step table for records/vswr.py, then the printout
    with open(os.path.join(folder, STEPS), "w") as out:
        out.write("drive_dbm,load_dbm,vmax_v,device,pair\n")
        for drive, delivered, value, device, pair in rows:
            out.write(f"{drive:.2f},{delivered:.3f},{value:.4f},{device},{pair}\n")
    print(f"load {rl:.2f} {xl:+.2f}j ohm at {freq / 1e9:.2f} GHz, {len(devices)} MOS")
    for drive, delivered, value, device, pair in rows:
        print(f"  drive {drive:6.2f} dBm, into the load {delivered:6.2f} dBm, vmax {value:.4f} V on {device} {pair}")

    # largest pair over the sweep, and the first drive past the limit
    top = max(rows, key=lambda row: row[2])
    print(f"vmax_v = {top[2]:.4f}")
    print(f"vmax on {top[3]} {top[4]}, drive {top[0]:.2f} dBm")
    print(f"drive_top_dbm = {rows[-1][0]:.2f}")
    index = measure.first_over([row[0] for row in rows], [row[2] for row in rows], LIMIT_V)
    if index is None:
        print(f"{LIMIT_V} V not passed up to {rows[-1][0]:.2f} dBm")
    else:
        print(f"drive_limit_dbm = {rows[index][0]:.2f}")
        print(f"drive_limit on {rows[index][3]} {rows[index][4]}, {rows[index][2]:.4f} V")


if __name__ == "__main__":
    post.run(main, "vswr")
