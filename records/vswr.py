"""VSWR record"""

import cmath
import math
import os
import tomllib

import record

FREQ = 3.5e9
GAMMA = 1 / 3
PHASES = tuple(range(0, 360, 45))
CORNERS = ("ff_cold", "ff_cold_hicap")
SOURCE = "signoff/stack.toml"
DECK = "benches/stress.sp"
FOLDER = "build/vswr"
LOAD = "rload pout 0 50"


def load(phase):
    """The 2:1 load at this phase as R with a series L, or R with a parallel C, at 3.5 GHz."""
    gamma = 0 if phase is None else cmath.rect(GAMMA, math.radians(phase))
    impedance = 50 * (1 + gamma) / (1 - gamma)
    resistance, reactance = impedance.real, impedance.imag
    omega = 2 * math.pi * FREQ
    if abs(reactance) < 1e-9:
        lines = [f"rload pout 0 {resistance:.6g}"]
    elif reactance > 0:
        lines = [f"rload pout lx {resistance:.6g}", f"lload lx 0 {reactance / omega:.6g}"]
    else:
        # A series capacitor would leave pout without a dc path, so R and C go in parallel.
        admittance = 1 / impedance
        lines = [f"rload pout 0 {1 / admittance.real:.6g}", f"cload pout 0 {admittance.imag / omega:.6g}"]
    return resistance, reactance, lines


def bench_name(phase):
    return "vswr_matched" if phase is None else f"vswr_p{phase:03d}"


def deck(text, phase):
    """The stress deck into the 2:1 load, circuits reached from the build folder."""
    if text.count(LOAD) != 1 or text.count(".include ../circuits/") < 1:
        raise ValueError(f"{DECK}: its 50 ohm load or its includes are not where expected")
    resistance, reactance, lines = load(phase)
    title = "matched" if phase is None else f"2:1 VSWR, |G| = 1/3 at {phase} degrees"
    body = "\n".join([f"* {title}: {resistance:.2f} {reactance:+.2f}j ohm at 3.5 GHz",
                      "* narrowband stand-in: R with a series L, or R with a parallel C, of that impedance at 3.5 GHz",
                      f".param rl={resistance:.6g} xl={reactance:.6g}"] + lines)
    text = text.replace(LOAD, body).replace(".include ../circuits/", ".include ../../circuits/")
    return f"* vswr, {title}\n" + text.split("\n", 1)[1]


def configuration():
    """Decks at every phase and their configuration, from the stack's own."""
    with open(os.path.join(record.ROOT, SOURCE), "rb") as handle:
        stack = tomllib.load(handle)
    with open(os.path.join(record.ROOT, stack["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    with open(os.path.join(record.ROOT, DECK)) as handle:
        text = handle.read()
    os.makedirs(os.path.join(record.ROOT, FOLDER), exist_ok=True)

    lines = ["# vswr: the stress deck into a 2:1 load at 8 phases (written by records/vswr.py)",
             'name = "vswr"', 'kind = "models"', f'kit = "{limits["kit"]}"', "",
             "[models]", 'no_liberty = "the stack alone into a mismatched load has no logic function or timing arcs"', ""]
    lines += record.section("[vars]", stack.get("vars", {}))
    lines += record.section("[library]", stack["library"])
    for cell in stack.get("cell", []):
        lines += record.section("[[cell]]", cell)
    lines += record.section("[spice]", stack["spice"])
    for corner in limits["corner"]:
        if corner["name"] in CORNERS:
            lines += record.section("[[corner]]", corner)
    for phase in (None,) + PHASES:
        name = bench_name(phase)
        with open(os.path.join(record.ROOT, FOLDER, f"{name}.sp"), "w") as handle:
            handle.write(deck(text, phase))
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{FOLDER}/{name}.sp"',
                  'post = "env PYTHONPATH=. python3 records/vswr_post.py"', "",
                  "[[spec]]", f'name = "vmax_{name[5:]}"', f'figure = "{name}.vmax_v"', "max = 1.98",
                  'unit = "V"', f'about = "largest stack terminal-pair voltage over the drive sweep, {name[5:]} load"', ""]
    missing = [name for name in CORNERS if f'name = "{name}"' not in "\n".join(lines)]
    if missing:
        raise ValueError(f"{stack['include']}: no corner {', '.join(missing)}")
    with open(os.path.join(record.ROOT, FOLDER, "vswr.toml"), "w") as handle:
        handle.write("\n".join(lines))


def printed(folder, bench, corner):
    """A run's figures and the device and pair of each, or nothing when it gave none."""
    path = os.path.join(folder, "spec", bench, corner, "post.log")
    if not os.path.isfile(path):
        return {}, {}
    pairs = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[1] == "on":
                pairs[words[0]] = f"{words[2]} {words[3].rstrip(',')}"
    return record.figures(path), pairs


def main():
    configuration()
    record.say(f"vswr: {len(PHASES)} decks and {FOLDER}/vswr.toml written")
    stamp = record.stamp("vswr")
    code, _ = record.signoff("run", f"{FOLDER}/vswr.toml", "--only", "spec")
    folder = os.path.join(record.ROOT, "build/signoff/vswr")

    # one line a phase and corner, the matched load first
    rows, tops = [], set()
    for corner in CORNERS:
        for phase in (None,) + PHASES:
            resistance, reactance, _ = load(phase)
            impedance = f"{resistance:.1f} {reactance:+.1f}j"
            label = "matched" if phase is None else f"{phase}"
            found, pairs = printed(folder, bench_name(phase), corner)
            if "vmax_v" not in found:
                rows.append([corner, label, impedance, "run failed", "", ""])
                continue
            tops.add(found["drive_top_dbm"])
            compressed = (f"{found['vmax_p3db_v']:.3f} ({pairs.get('vmax_p3db', '')})"
                          if "vmax_p3db_v" in found else "not compressed 3 dB")
            limit = (f"{found['drive_limit_dbm']:.1f} ({pairs.get('drive_limit', '')})" if "drive_limit_dbm" in found
                     else f"above {found['drive_top_dbm']:.1f}")
            rows.append([corner, label, impedance, compressed, f"{found['vmax_v']:.3f} ({pairs.get('vmax', '')})", limit])
    text = [f"Made by {stamp}, {record.source(FOLDER + '/vswr.toml')}; "
            f"signoff exited with {code}. The sweep runs from -10 to "
            f"{', '.join(f'{top:.1f}' for top in sorted(tops)) or '(none)'} dBm available drive in 1.5 dB steps.", "",
            record.table(["corner", "phase (deg)", "load (ohm)", "vmax to 3 dB compression (V)",
                          "vmax, whole sweep (V)", "drive at 1.98 V (dBm)"], rows)]
    record.write_section("vswr", "\n".join(text))
    return 0


if __name__ == "__main__":
    record.main_guard(main)
