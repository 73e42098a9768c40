"""stress figures"""

import os

import numpy as np

from homstack import measure, netlist, post

# the stack's nets from the bottom up; its devices are found between them
CHAIN = ("0", "n1", "n2", "n3", "out")
WINDOW_PERIODS = 20


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    freq, tstep, pstart, pstep = netlist.deck_params(deck, ["freq", "tstep", "pstart", "pstep"])

    # refuse a transient that started without a converged operating point
    with open(os.path.join(folder, "run.log")) as handle:
        if "transient op" in handle.read().lower():
            raise ValueError("the operating point did not converge")

    # one finger of each stack device; an extraction may give a device a finger each
    devices = [group[0] for group in netlist.stack_devices(netlist.mos_devices(deck), CHAIN)]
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
