"""sp figures"""

import os

import numpy as np

from homstack import measure, post

F0 = 3.5e9
SPAN = (0.1e9, 12e9)
BAND = (3.2e9, 3.9e9)
STEP_MAX = 10e6
AC_AGREEMENT_DB = 0.05


def coverage(path):
    import skrf

    network = skrf.Network(path)
    f = network.f
    if f[0] > SPAN[0] * (1 + 1e-9) or f[-1] < SPAN[1] * (1 - 1e-9):
        raise ValueError(f"{path}: covers {f[0] / 1e9:.3f}-{f[-1] / 1e9:.3f} GHz only")
    near_band = (f >= BAND[0] - STEP_MAX) & (f <= BAND[1] + STEP_MAX)
    if np.count_nonzero(near_band) < 2 or np.max(np.diff(f[near_band])) > STEP_MAX * (1 + 1e-6):
        raise ValueError(f"{path}: steps over {STEP_MAX / 1e6:.0f} MHz in the band")
    return network


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "sp.s2p")

    # figures from the Touchstone file
    figures = measure.sparam_figures(path, f0=F0)
    coverage(path)

    # S21 from the ac analysis of the same netlist
    ac = measure.read_wrdata(os.path.join(folder, "sp_ac.data"), ["frequency", "s21re", "s21im"])
    s21 = measure.interp_at(ac["frequency"], ac["s21re"], F0) + 1j * measure.interp_at(
        ac["frequency"], ac["s21im"], F0)
    s21_ac_db = float(20.0 * np.log10(abs(s21)))
    if abs(s21_ac_db - figures["s21_db"]) > AC_AGREEMENT_DB:
        raise ValueError(f"S21 {figures['s21_db']:.3f} dB from .sp against {s21_ac_db:.3f} dB from .ac")

    print(f"k_min at {figures['f_k'] / 1e9:.3f} GHz, delta_max at {figures['f_delta'] / 1e9:.3f} GHz")
    print(f"s21_ac_db = {s21_ac_db:.4f}")
    for name in ("s21_db", "s11_max_db", "k_min", "delta_max"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    post.run(main, "sp")
