"""Mismatch record"""

import os

import numpy as np

import record

SAMPLES = 32
CORNERS = ("ff_cold_hicap", "ff_cold")
# configuration, bench and the figures kept from each
RUNS = (("signoff/homstack.toml", "homstack", "pcomp",
         ("vmax_v", "op1db_dbm", "vds1_amp_v", "vds2_amp_v", "vds3_amp_v", "vds4_amp_v")),
        ("signoff/stack.toml", "stack", "stress", ("vmax_v",)))


def collect(name, bench, corner, wanted):
    """Each sample's printed figures, and the samples that printed none."""
    folder = os.path.join(record.ROOT, "build/signoff", f"{name}.sim.{bench}", "spec", bench)
    found, failed = {figure: [] for figure in wanted}, []
    for number in range(1, SAMPLES + 1):
        path = os.path.join(folder, f"{corner}_sample_{number}", "post.log")
        printed = record.figures(path) if os.path.isfile(path) else {}
        missing = [figure for figure in wanted if figure not in printed]
        if missing:
            failed.append(number)
            continue
        for figure in wanted:
            found[figure].append(printed[figure])
    nominal = os.path.join(folder, corner, "post.log")
    centre = record.figures(nominal) if os.path.isfile(nominal) else {}
    return found, failed, centre


def main():
    stamp = record.stamp("mismatch")
    rows, notes = [], []
    for config, name, bench, wanted in RUNS:
        for corner in CORNERS:
            code, output = record.signoff("sim", config, bench, "--corner", corner, "--samples", str(SAMPLES))
            found, failed, centre = collect(name, bench, corner, wanted)
            if failed:
                notes.append(f"- {bench} at {corner}: samples {', '.join(map(str, failed))} printed no figure "
                             f"(signoff exited with {code})")
            for figure in wanted:
                values = np.array(found[figure])
                if values.size < 2:
                    rows.append([bench, corner, f"``{figure}``", f"{centre.get(figure, 'no value')}",
                                 "no value", "no value", "no value", f"{values.size}"])
                    continue
                rows.append([bench, corner, f"``{figure}``", f"{centre[figure]:g}" if figure in centre else "no value",
                             f"{values.min():.4g}", f"{values.max():.4g}", f"{values.std(ddof=1):.3g}", f"{values.size}"])
    source = record.source(*sorted({config for config, *_ in RUNS}))
    text = [f"Made by {stamp}, {SAMPLES} fixed-seed samples a corner, {source}.", "",
            record.table(["bench", "corner", "figure", "without mismatch", "min", "max", "sigma", "samples"], rows)]
    if notes:
        text += ["", "Samples that failed:", ""] + notes
    record.write_section("mismatch", "\n".join(text))
    return 0


if __name__ == "__main__":
    record.main_guard(main)
