"""Reference step record"""

import os

import record

CORNERS = ("tt", "ss_hot")
SOURCE = "signoff/homstack.toml"
DECK = "records/reference_step.sp"
FOLDER = "build/reference_step"
BENCH = "reference_step"
KICK_BENCH = "reference_kick"
STEP = (("up_vbs_step_mv", "{:+.3f}"), ("up_overshoot_pct", "{:.2f}"), ("up_settle_ns", "{:.2f}"),
        ("down_overshoot_pct", "{:.2f}"), ("down_settle_ns", "{:.2f}"), ("up_gate_settle_ns", "{:.1f}"))
KICK = (("kick_overshoot_pct", "{:.1f}"), ("kick_settle_ns", "{:.2f}"))
LOOP = (("main_pm_deg", "{:.1f}"), ("main_ugf_mhz", "{:.0f}"), ("local_pm_deg", "{:.1f}"),
        ("local_ugf_mhz", "{:.0f}"), ("local_gm_db", "{:.1f}"), ("pm_deg", "{:.1f}"))


def configuration():
    """The step's configuration: the amplifier's cells, spice settings and two corners."""
    amplifier, _, lines = record.models_head(
        SOURCE, "reference_step", "a 10% step of the reference in the whole amplifier (written by "
        "records/reference_step.py)", "a step of the bias reference has no logic function or timing arcs", CORNERS)
    lines += ["[[bench]]", f'name = "{BENCH}"', f'deck = "{DECK}"',
              'post = "env PYTHONPATH=. python3 records/reference_step_post.py"', "",
              "[[bench]]", f'name = "{KICK_BENCH}"', 'command = "env PYTHONPATH=. python3 records/reference_kick.py"',
              f"cell = {record.value(amplifier['library']['cells'])}", "minutes = 2", ""]
    os.makedirs(os.path.join(record.ROOT, FOLDER), exist_ok=True)
    path = os.path.join(FOLDER, f"{BENCH}.toml")
    with open(os.path.join(record.ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    return path


def printed(path, names):
    """The figures a run printed, each formatted, or 'run failed' for those it did not."""
    found = record.figures(path) if os.path.isfile(path) else {}
    return [form.format(found[name]) if name in found else "run failed" for name, form in names]


def main():
    config = configuration()
    stamp = record.stamp("reference-step")
    rows, codes = [], []
    for corner in CORNERS:
        step_code, _ = record.signoff("sim", config, BENCH, "--corner", corner)
        step = printed(os.path.join(record.ROOT, "build/signoff", f"{BENCH}.sim.{BENCH}", "spec", BENCH,
                                    corner, "post.log"), STEP)
        kick_code, _ = record.signoff("sim", config, KICK_BENCH, "--corner", corner)
        kick = printed(os.path.join(record.ROOT, "build/signoff", f"{BENCH}.sim.{KICK_BENCH}", "spec", KICK_BENCH,
                                    corner, "command.log"), KICK)
        loop_code, _ = record.signoff("sim", SOURCE, "loop", "--corner", corner)
        codes.append(f"{corner}: step {step_code}, kick {kick_code}, loop {loop_code}")
        margin = printed(os.path.join(record.ROOT, "build/signoff", "homstack.sim.loop", "spec", "loop",
                                      corner, "command.log"), LOOP)
        rows.append([corner] + step + kick + margin)
    source = record.source(SOURCE)
    header = ["corner", "vbs step mV", "overshoot up %", "settles up ns", "overshoot down %", "settles down ns",
              "stack gate ns", "kick overshoot %", "kick settles ns", "main pm deg", "main ugf MHz", "local pm deg", "local ugf MHz", "local gm dB",
              "pm_deg"]
    text = [f"Made by {stamp}, {source}; signoff exited with {'; '.join(codes)}.", "",
            record.table(header, rows)]
    record.write_section("reference step", "\n".join(text))
    return 0


if __name__ == "__main__":
    record.main_guard(main)
