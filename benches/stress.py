"""stress figures"""

import os
import re

import numpy as np

from homstack import measure, netlist, post

# each stack device by its drain and source nets
STACK = (("n1", "0"), ("n2", "n1"), ("n3", "n2"), ("out", "n3"))
WINDOW_PERIODS = 20
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_params(path, names):
    # numeric .param values of the deck as signoff ran it
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+(?:meg|[fpnumkg])?)(?=\s|$)", line, re.I):
                match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", value, re.I)
                found[name.lower()] = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no .param {', '.join(missing)}")
    return [found[name] for name in names]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    freq, tstep, pstart, pstep = deck_params(deck, ["freq", "tstep", "pstart", "pstep"])

    # refuse a transient that started without a converged operating point
    with open(os.path.join(folder, "run.log")) as handle:
        if "transient op" in handle.read().lower():
            raise ValueError("the operating point did not converge")

    # one device for each drain-source pair; an extraction may give a finger each
    devices = []
    found = netlist.mos_devices(deck)
    for drain, source in STACK:
        fingers = [device for device in found if {device[1], device[3]} == {drain, source}]
        if not fingers:
            raise ValueError(f"no stack device from {drain} to {source} in run.sp")
        if len({(min(f[1], f[3]), f[2], f[4]) for f in fingers}) != 1:
            raise ValueError(f"the fingers from {drain} to {source} differ in gate or body")
        devices.append(fingers[0])
    nodes = netlist.terminal_nodes(devices)
    data = measure.read_wrdata(os.path.join(folder, "stress.data"), ["time", "pout"] + nodes)
    t = data["time"]
    steps = int(round(t[-1] / tstep))
    if steps < 2 or abs(steps * tstep - t[-1]) > 1e-12:
        raise ValueError("the run does not end on a whole step")

    # output phasor at the end of each step, and the window before it
    pin, pout, drift = [], [], []
    for step in range(steps):
        end = min((step + 1) * tstep, t[-1])
        later = measure.phasor(t, data["pout"], freq, end, WINDOW_PERIODS)
        earlier = measure.phasor(t, data["pout"], freq, end - WINDOW_PERIODS / freq, WINDOW_PERIODS)
        pin.append(pstart + step * pstep)
        pout.append(float(measure.power_dbm(abs(later))))
        drift.append(measure.drift_db(earlier, later))
    for step in range(steps):
        print(f"step {step:2d}: pin {pin[step]:6.2f} dBm, pout {pout[step]:6.2f} dBm, "
              f"gain {pout[step] - pin[step]:6.2f} dB, drift {drift[step]:.3f} dB")

    # steps up to the first at or past 3 dB compression
    gain = np.array(pout) - np.array(pin)
    past = np.flatnonzero(gain <= gain[0] - 3.0)
    if past.size == 0:
        raise ValueError("3 dB compression not reached")
    _, p3db_out = measure.p1db(pin, pout, compression=3.0)
    last = int(past[0])
    inside = t <= (last + 1) * tstep
    traces = {node: data[node][inside] for node in nodes}
    value, device, pair = measure.vmax(traces, devices)

    print(f"3 dB compression at {p3db_out:.2f} dBm out, step {last}")
    print(f"vmax_v = {value:.4f}")
    print(f"vmax at {device} {pair}")


if __name__ == "__main__":
    post.run(main, "stress")
