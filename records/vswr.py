"""VSWR record"""

import cmath
import math
import os

import record
from homstack import measure, netlist

FREQ = 3.5e9
GAMMA = 1 / 3
PHASES = tuple(range(0, 360, 45))
CORNERS = ("ff_cold", "ff_cold_hicap")
SOURCE = "signoff/homstack.toml"
DECK = "records/vswr.sp"
FOLDER = "build/vswr"
LOAD = "rload pout 0 50"
PROBES = ("save pout probes", "wrdata vswr.data pout probes")
STEPS = "vswr_steps.csv"
COLUMNS = ("drive_dbm", "load_dbm", "vmax_v", "device", "pair")
LIMIT_V = 1.98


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


def probes(text, library):
    """Every net that a MOS terminal of the deck reaches, as ngspice names it, read from the deck
    with the schematic of every cell of the library beside its own includes."""
    files = [pattern.replace("{cell}", cell) for pattern in library["schematic"] for cell in library["cells"]]
    includes = [f".include {os.path.join(record.ROOT, name)}" for name in dict.fromkeys(files)]
    body = [line.replace(".include ../", f".include {record.ROOT}/") for line in text.splitlines()[1:]]
    path = os.path.join(record.ROOT, FOLDER, "probes.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(["* vswr probes"] + includes + body) + "\n")
    return netlist.terminal_nodes(netlist.mos_devices(path, ["pout"]))


def deck(text, phase, nets):
    """The whole amplifier's deck into the 2:1 load, every MOS terminal's net written out,
    circuits reached from the build folder."""
    if text.count(LOAD) != 1 or text.count(".include ../circuits/") < 1 or any(text.count(line) != 1 for line in PROBES):
        raise ValueError(f"{DECK}: its 50 ohm load, its includes or its probe lines are not where expected")
    resistance, reactance, lines = load(phase)
    title = "matched" if phase is None else f"2:1 VSWR, |G| = 1/3 at {phase} degrees"
    body = "\n".join([f"* {title}: {resistance:.2f} {reactance:+.2f}j ohm at 3.5 GHz",
                      "* narrowband stand-in: R with a series L, or R with a parallel C, of that impedance at 3.5 GHz",
                      f".param rl={resistance:.6g} xl={reactance:.6g}"] + lines)
    text = text.replace(LOAD, body).replace(".include ../circuits/", ".include ../../circuits/")
    for line in PROBES:
        text = text.replace(line, line.replace("probes", " ".join(nets)))
    return f"* vswr, {title}\n" + text.split("\n", 1)[1]


def configuration():
    """Decks at every phase and their configuration, from the amplifier's own."""
    amplifier, _, lines = record.models_head(
        SOURCE, "vswr", "the whole amplifier into a 2:1 load at 8 phases (written by records/vswr.py)",
        "the amplifier into a mismatched load has no logic function or timing arcs", CORNERS)
    with open(os.path.join(record.ROOT, DECK)) as handle:
        text = handle.read()
    os.makedirs(os.path.join(record.ROOT, FOLDER), exist_ok=True)
    nets = probes(text, amplifier["library"])

    for phase in (None,) + PHASES:
        name = bench_name(phase)
        with open(os.path.join(record.ROOT, FOLDER, f"{name}.sp"), "w") as handle:
            handle.write(deck(text, phase, nets))
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{FOLDER}/{name}.sp"',
                  'post = "env PYTHONPATH=. python3 records/vswr_post.py"', "",
                  "[[spec]]", f'name = "vmax_{name[5:]}"', f'figure = "{name}.vmax_v"', f"max = {LIMIT_V}",
                  'unit = "V"', f'about = "largest terminal-pair voltage of any MOS over the drive sweep, {name[5:]} load"', ""]
    with open(os.path.join(record.ROOT, FOLDER, "vswr.toml"), "w") as handle:
        handle.write("\n".join(lines))
    return len(nets)


def read_steps(path):
    """A run's step table, written by records/vswr_post.py: one row a drive level, rising."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: not a step table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            drive, delivered, volts = (float(field) for field in fields[:3])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line") from None
        if len(fields) != len(COLUMNS) or not all(math.isfinite(x) for x in (drive, delivered, volts)) \
                or not fields[3] or fields[4] not in ("dg", "ds", "db", "gs", "gb", "sb"):
            raise ValueError(f"{path}:{number}: unparsed line")
        rows.append((drive, delivered, volts, fields[3], fields[4]))
    if not rows:
        raise ValueError(f"{path}: no step")
    return rows


def summary(rows):
    """The worst step of a run, and the first step past the limit or None."""
    worst = max(rows, key=lambda row: row[2])
    index = measure.first_over([row[0] for row in rows], [row[2] for row in rows], LIMIT_V)
    return worst, None if index is None else rows[index]


def short(device):
    """A device's name inside the amplifier."""
    return device[len("xpa."):] if device.startswith("xpa.") else device


def main():
    nets = configuration()
    record.say(f"vswr: {len(PHASES) + 1} decks, each writing {nets} nets, and {FOLDER}/vswr.toml written")
    stamp = record.stamp("vswr")
    code, _ = record.signoff("run", f"{FOLDER}/vswr.toml", "--only", "spec", "-j", "2")
    folder = os.path.join(record.ROOT, "build/signoff/vswr")

    # one line a phase and corner, the matched load first; a grid of every step a corner
    rows, grids, drives = [], {}, set()
    for corner in CORNERS:
        grid = {}
        for phase in (None,) + PHASES:
            resistance, reactance, _ = load(phase)
            label = "matched" if phase is None else f"{phase}"
            path = os.path.join(folder, "spec", bench_name(phase), corner, STEPS)
            try:
                steps = read_steps(path)
            except (OSError, ValueError) as error:
                record.say(f"vswr: {corner}, {label}: {error}")
                rows.append([corner, label, f"{resistance:.1f} {reactance:+.1f}j", "run failed", "", ""])
                continue
            worst, first = summary(steps)
            drives.update(row[0] for row in steps)
            grid[label] = {row[0]: f"{row[2]:.3f} {short(row[3])} {row[4]}" for row in steps}
            rows.append([corner, label, f"{resistance:.1f} {reactance:+.1f}j",
                         f"{worst[2]:.3f} ({short(worst[3])} {worst[4]}, {worst[0]:.1f} dBm)",
                         f"{first[0]:.1f} ({short(first[3])} {first[4]}, {first[2]:.3f} V)" if first
                         else f"none up to {steps[-1][0]:.1f}",
                         f"{first[1]:.1f}" if first else ""])
        grids[corner] = grid

    text = [f"Made by {stamp}, {record.source(FOLDER + '/vswr.toml')}; "
            f"signoff exited with {code}. The drive steps from "
            f"{min(drives, default=float('nan')):.1f} to {max(drives, default=float('nan')):.1f} dBm "
            f"available in {len(drives)} levels.", "",
            record.table(["corner", "phase (deg)", "load (ohm)", "worst over the sweep (V)",
                          f"first drive past {LIMIT_V} V (dBm)", "into the load there (dBm)"], rows)]
    labels = ["matched"] + [f"{phase}" for phase in PHASES]
    for corner in CORNERS:
        grid = grids[corner]
        text += ["", f"Worst device at each drive, {corner} (V, device, terminal pair; columns are the "
                 "load's phase in degrees):", "",
                 record.table(["drive (dBm)"] + labels,
                              [[f"{drive:.1f}"] + [grid.get(label, {}).get(drive, "run failed") for label in labels]
                               for drive in sorted(drives)])]
    record.write_section("vswr", "\n".join(text))
    return 0


if __name__ == "__main__":
    record.main_guard(main)
