"""vswr figures"""

import os

import numpy as np

from homstack import measure, netlist, post

CHAIN = ("0", "n1", "n2", "n3", "out")
WINDOW_PERIODS = 20
LIMIT_V = 1.98
PARAMS = ("freq", "tstep", "nstep", "pstart", "pstep", "rl", "xl")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    freq, tstep, nstep, pstart, pstep, rl, xl = netlist.deck_params(deck, PARAMS)
    with open(os.path.join(folder, "run.log")) as handle:
        if "transient op" in handle.read().lower():
            raise ValueError("the operating point did not converge")

    devices = [device for group in netlist.stack_devices(netlist.mos_devices(deck), CHAIN) for device in group]
    nodes = netlist.terminal_nodes(devices)
    data = measure.read_wrdata(os.path.join(folder, "stress.data"), ["time", "pout"] + nodes)
    t = data["time"]
    steps = int(round(nstep))
    if abs(t[-1] - steps * tstep) > 1e-12:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.3f} ns, not after {steps} steps")

    # power into the load and the worst terminal pair, step by step
    load = complex(rl, xl)
    rows = []
    for step in range(steps):
        end = min((step + 1) * tstep, t[-1])
        voltage = measure.phasor(t, data["pout"], freq, end, WINDOW_PERIODS)
        delivered = abs(voltage / load) ** 2 * rl / 2
        inside = (t >= step * tstep) & (t <= end)
        value, device, pair = measure.vmax({node: data[node][inside] for node in nodes}, devices)
        rows.append((pstart + step * pstep, 10 * np.log10(delivered / 1e-3), value, device, pair))
    print(f"load {rl:.2f} {xl:+.2f}j ohm at {freq / 1e9:.2f} GHz")
    for drive, delivered, value, device, pair in rows:
        print(f"  drive {drive:6.2f} dBm, into the load {delivered:6.2f} dBm, vmax {value:.4f} V on {device} {pair}")

    # largest pair up to this load's own 3 dB compression
    gain = [row[1] - row[0] for row in rows]
    past = [step for step in range(steps) if gain[step] <= gain[0] - 3.0]
    if past:
        upto = max(rows[:past[0] + 1], key=lambda row: row[2])
        print(f"vmax_p3db_v = {upto[2]:.4f}")
        print(f"vmax_p3db on {upto[3]} {upto[4]}, 3 dB compression at drive {rows[past[0]][0]:.2f} dBm")
    else:
        print("3 dB compression not reached")

    # largest pair over the sweep, and the first drive that reaches the limit
    worst = max(rows, key=lambda row: row[2])
    print(f"vmax_v = {worst[2]:.4f}")
    print(f"vmax on {worst[3]} {worst[4]}, drive {worst[0]:.2f} dBm")
    print(f"drive_top_dbm = {rows[-1][0]:.2f}")
    reached = [row for row in rows if row[2] >= LIMIT_V]
    if reached:
        print(f"drive_limit_dbm = {reached[0][0]:.2f}")
        print(f"drive_limit on {reached[0][3]} {reached[0][4]}")
    else:
        print(f"{LIMIT_V} V not reached up to {rows[-1][0]:.2f} dBm")


if __name__ == "__main__":
    post.run(main, "vswr")
