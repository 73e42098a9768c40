"""Datasheet tables and plots"""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
import numpy as np
import skrf
from PIL import Image, PngImagePlugin

import record
from homstack import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAIN = "homstack"


def configs(root):
    """Every configuration under root/signoff, the main one first, each as (name, path)."""
    folder = os.path.join(root, "signoff")
    # NAME.toml; NAME.limits.toml and other dotted names are included files
    names = sorted(name[:-len(".toml")] for name in os.listdir(folder)
                   if name.endswith(".toml") and "." not in name[:-len(".toml")])
    if MAIN not in names:
        raise ValueError(f"{folder}: no {MAIN}.toml")
    return [(name, f"signoff/{name}.toml") for name in [MAIN] + [name for name in names if name != MAIN]]


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_hicap")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green",
           "ff_cold_hicap": "tab:orange"}
NOT_MEASURED = "not measured"
SOURCES = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model"}
MODEL_BENCH = "model"

# plots
SIZE_IN = (6.4, 4.2)
DPI = 100
SPAN_HZ = (0.1e9, 12e9)
S21_ROW = "s21"
AGREEMENT_ROW = "model_agreement"
ACLR_ROW = "aclr"
CHANNEL_HZ = 100e6
SPACING_HZ = 100e6
STEPS = ("pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_w", "pae_pct", "drift_db")
CURVE = ("pin_dbm", "pout_dbm", "gain_db", "phase_deg")
SPECTRUM = ("offset_hz", "psd_dbm_hz")
MODEL_PLOTS = ("model_tt.png", "model_worst.png", "aclr.png")
# the model bench's printed figures, judged and unjudged, for the model's table
MODEL_FIGURES = (("p1db_err_db", "model P1dB error (dB)"), ("op1db_dbm", "model output P1dB (dBm)"),
                 ("transistors_op1db_dbm", "transistors' output P1dB (dBm)"),
                 ("ampm_deg", "model AM-PM at P1dB (deg)"),
                 ("driver_p1db_dbm", "driver block's output P1dB at the stack gate (dBm)"),
                 ("stack_p1db_dbm", "stack block's output P1dB (dBm)"),
                 ("noise_dbm_hz", "output noise density (dBm/Hz)"), ("papr_db", "OFDM record PAPR (dB)"),
                 ("aclr_dbc", "model ACLR (dBc)"))
LOOP_BENCH = "loop"
# the loop bench's margins; the stack loop's |T| never reaches 1, so it has its peak only
LOOP_FIGURES = (("main_t0_db", "main loop (xnr's gate): low-frequency gain (dB)"),
                ("main_pm_deg", "main loop: phase margin (deg)"),
                ("main_ugf_mhz", "main loop: unity-gain frequency (MHz)"),
                ("main_gm_db", "main loop: gain margin (dB)"),
                ("local_t0_db", "local loop (follower's gate): low-frequency gain (dB)"),
                ("local_pm_deg", "local loop: phase margin (deg)"),
                ("local_ugf_mhz", "local loop: unity-gain frequency (MHz)"),
                ("local_gm_db", "local loop: gain margin (dB)"),
                ("stack_peak_db", "stack loop (xnc's gate): peak |T| (dB)"),
                ("pm_deg", "smallest phase margin, bias_loop_pm (deg)"))


# a loop's gain margin stands only where the phase crosses an odd multiple of 180 degrees
# above its last unity crossing; the loop bench says so in that loop's lines where it does not
NO_MARGIN = "no gain margin within the sweep"
ABSENT = {"main_gm_db": ("main loop, cut", NO_MARGIN), "local_gm_db": ("local loop, cut", NO_MARGIN)}
ABSENT_TEXT = "none in the sweep"


class Missing(ValueError):
    """An input that a run did not leave, or left garbled."""


def relative(path):
    return os.path.relpath(path, ROOT) if os.path.isabs(path) else path


def need(path):
    if not os.path.isfile(path):
        raise Missing(f"{relative(path)}: missing")
    return path


# run inputs

def read_report(folder):
    path = need(os.path.join(folder, "report.json"))
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise Missing(f"{relative(path)}: unreadable: {error}") from None
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise Missing(f"{relative(path)}: no {key}")
    return report


def check_inputs(report, folder, root):
    """Fail if a file that the run read has changed since."""
    for path, digest in sorted(report.get("inputs", {}).items()):
        full = os.path.join(root, path)
        if not os.path.isfile(full):
            raise Missing(f"{relative(folder)}/report.json: its input {path} is gone")
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                raise Missing(f"{relative(folder)}/report.json: {path} changed since the run; run it again")


def verdict_line(log, report):
    """The run's last line, checked against its report."""
    with open(need(log)) as handle:
        lines = [line.strip() for line in handle if line.startswith("SIGNOFF ")]
    if not lines:
        raise Missing(f"{relative(log)}: no verdict line")
    line = lines[-1]
    words = line.split()
    if len(words) < 3 or words[1] != report["verdict"] or words[2].rstrip(":") != report["name"]:
        raise Missing(f"{relative(log)}: '{line}' is not the run of its report.json "
                      f"({report['verdict']} {report['name']})")
    return line


def read_values(folder):
    path = need(os.path.join(folder, "spec", "values.csv"))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise Missing(f"{relative(path)}: columns {sorted(wanted)} wanted, "
                          f"found {reader.fieldnames}")
        entries = []
        for number, entry in enumerate(reader, start=2):
            try:
                number_value = float(entry["value"])
            except (TypeError, ValueError):
                raise Missing(f"{relative(path)}:{number}: value '{entry['value']}' is no number") from None
            if not math.isfinite(number_value):
                raise Missing(f"{relative(path)}:{number}: value '{entry['value']}' is not finite")
            if entry["netlist"] not in SOURCES:
                raise Missing(f"{relative(path)}:{number}: unknown netlist '{entry['netlist']}'")
            entries.append(dict(entry, number=number_value))
    return entries


def split_cells(line):
    # split on the bars that are not escaped
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(folder):
    path = need(os.path.join(folder, "spec", "table.md"))
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    header = split_cells(lines[0]) if lines else None
    wanted = ["Row", "Limit", "Unit", "Status"]
    if header is None or any(name not in header for name in wanted):
        raise Missing(f"{relative(path)}: no table with columns {', '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(header):
            raise Missing(f"{relative(path)}:{number}: unparsed line")
        rows.append(dict(zip(header, cells)))
    return rows


def spec_rows(config, root):
    """Each [[spec]] of a configuration and of what it includes."""
    found = {}

    def load(path):
        full = need(os.path.join(root, path))
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise Missing(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name)
        for spec in data.get("spec", []):
            found[spec["name"]] = spec

    load(config)
    return found


def blocks(folder):
    """The blocks that the run simulated, each from its schematic or its extraction."""
    path = os.path.join(folder, "netlists")
    if not os.path.isdir(path):
        raise Missing(f"{relative(path)}: missing")
    found = {}
    for name in sorted(os.listdir(path)):
        if name.endswith(".schematic.spice"):
            found[name[:-len(".schematic.spice")]] = "schematic"
        elif name.endswith(".spice"):
            found[name[:-len(".spice")]] = "extracted"
    if not found:
        raise Missing(f"{relative(path)}: no netlists")
    return found


def commit_state(root, outputs):
    """HEAD, and whether a tracked file other than the generated ones has changed."""
    head = subprocess.run(["git", "-C", root, "rev-parse", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise Missing(f"git rev-parse HEAD: {head.stderr.strip()}")
    status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, check=True).stdout
    # the files written here change with every run, so they do not count
    prefix = relative(outputs).rstrip("/") + "/"
    changed = [line[3:] for line in status.splitlines() if not line[3:].startswith(prefix)]
    return head.stdout.strip(), bool(changed)


class Run:
    """What one `signoff run` left in build/signoff/NAME."""

    def __init__(self, name, config, runs, root, logs):
        self.name, self.config = name, config
        self.folder = os.path.join(runs, name)
        self.report = read_report(self.folder)
        if self.report["name"] != name:
            raise Missing(f"{relative(self.folder)}/report.json: run of {self.report['name']}, not {name}")
        if self.report.get("not_run"):
            raise Missing(f"{relative(self.folder)}/report.json: not a whole run "
                          f"({', '.join(self.report['not_run'])} not run)")
        check_inputs(self.report, self.folder, root)
        self.line = verdict_line(os.path.join(logs, f"{name}.log"), self.report)
        self.values = read_values(self.folder)
        self.table = read_table(self.folder)
        self.specs = spec_rows(config, root)
        self.blocks = blocks(self.folder)

    def bench(self, corner, bench):
        return os.path.join(self.folder, "spec", bench, corner)

    def entries(self, row):
        return [entry for entry in self.values if entry["row"] == row]


# the table of rows

def limit_text(text):
    text = text.strip()
    for words, sign in (("at least ", ">= "), ("at most ", "<= ")):
        if text.startswith(words):
            return sign + text[len(words):]
    return text or "none"


def corner_cell(entries, corner, row):
    """A row's figure at one corner; mismatch samples as their range."""
    nominal = [entry for entry in entries if entry["where"] == corner]
    samples = [entry["number"] for entry in entries if entry["where"].startswith(corner + " sample ")]
    parts = [entry["value"] for entry in nominal]
    if len(nominal) > 1:
        raise Missing(f"values.csv: {row} has {len(nominal)} values at {corner}")
    if samples:
        parts.append(f"{min(samples):.5g} to {max(samples):.5g} ({len(samples)} samples)")
    return ", ".join(parts) if parts else NOT_MEASURED


def row_lines(run):
    """One line a row of the run's table: its name, limit, unit, stretch, corners, status, source."""
    specs = dict(run.specs)
    values = f"{relative(run.folder)}/spec/values.csv"
    by_about = {}
    for name, spec in specs.items():
        by_about.setdefault(spec.get("about", name), []).append(name)
    lines, seen = [], set()
    for shown in run.table:
        names = by_about.get(shown["Row"], [])
        if len(names) != 1:
            raise Missing(f"{relative(run.folder)}/spec/table.md: row '{shown['Row']}' matches "
                          f"{len(names)} rows of {run.config}")
        name = names[0]
        seen.add(name)
        spec = specs[name]
        stretch = bool(spec.get("stretch", False))
        status = shown["Status"]
        if status.endswith(" (stretch)") != stretch:
            raise Missing(f"{relative(run.folder)}/spec/table.md: {name} is "
                          f"{'' if stretch else 'not '}a stretch row in {run.config}")
        status = status.removesuffix(" (stretch)")
        entries = run.entries(name)
        for entry in entries:
            known = entry["where"] in CORNERS or any(entry["where"].startswith(corner + " sample ")
                                                     for corner in CORNERS)
            if not known:
                raise Missing(f"{values}: {name} at '{entry['where']}', which is no corner of the datasheet")
            if entry["unit"] != shown["Unit"]:
                raise Missing(f"{values}: {name} in '{entry['unit']}', table.md in '{shown['Unit']}'")
        # a run that mixes netlists names its extracted blocks beside the source
        extracted = sorted(block for block, kind in run.blocks.items() if kind == "extracted")
        mixed = extracted and any(kind == "schematic" for kind in run.blocks.values())
        if spec["figure"].split(".")[0] == MODEL_BENCH:
            source = "model"
        elif entries:
            source = ", ".join(sorted({SOURCES[entry["netlist"]] for entry in entries}))
        else:
            source = NOT_MEASURED
        if mixed and source in ("model", "schematic"):
            source += f" ({', '.join(extracted)} extracted)"
        cells = [corner_cell(entries, corner, name) for corner in CORNERS]
        lines.append([name, limit_text(shown["Limit"]), shown["Unit"] or "none",
                      "stretch" if stretch else "no", *cells, status, source])
    for entry in run.values:
        if entry["row"] not in seen:
            raise Missing(f"{values}: row {entry['row']} is not in table.md")
    unshown = sorted(set(specs) - seen)
    if unshown:
        raise Missing(f"{relative(run.folder)}/spec/table.md: no line for {', '.join(unshown)}")
    return lines


def run_text(run, state):
    commit, dirty = state
    return (f"``signoff run {run.config}`` with signoff {run.report['version']} at commit {commit}"
            f"{' with uncommitted changes' if dirty else ''}: {run.line}")


def generated(state, runs):
    lines = [".. Generated by records/datasheet.py (make datasheet); do not edit.", "",
             "Generated by ``records/datasheet.py`` from these runs:", ""]
    lines += [f"- {run_text(run, state)}." for run in runs]
    return lines + [""]


def rows_rst(runs, state):
    header = ["configuration", "row", "limit", "unit", "stretch", *CORNERS, "status", "source"]
    body = [[run.name, *line] for run in runs for line in row_lines(run)]
    text = generated(state, runs) + [record.table(header, body), ""]
    for run in runs:
        schematic = [name for name, kind in run.blocks.items() if kind == "schematic"]
        extracted = [name for name, kind in run.blocks.items() if kind == "extracted"]
        text.append(f"The {run.name} run simulated "
                    + (f"{', '.join(extracted)} from the extracted layout" if extracted else "no extracted layout")
                    + (f" and {', '.join(schematic)} from the schematic." if schematic else "."))
        opened = [item for item in run.report["checks"].get("spec", {}).get("items", []) if "pending" in item]
        for item in opened:
            text.append(f"Open in the {run.name} run: ``{item['name']}``, {item['pending']}.")
        text.append("")
        notes = run.report["checks"].get("spec", {}).get("notes", [])
        if notes:
            text += [f"signoff's notes on the {run.name} rows:", ""] + [f"- {note}" for note in notes] + [""]
    return "\n".join(text).rstrip() + "\n"


def spread_rst(run, state):
    entries = {entry["where"]: entry for entry in run.entries(S21_ROW)}
    rows, measured = [], {}
    for corner in CORNERS:
        if corner in entries:
            measured[corner] = entries[corner]["number"]
            rows.append([corner, entries[corner]["value"]])
        else:
            rows.append([corner, NOT_MEASURED])
    text = generated(state, [run]) + [record.table(["corner", "S21 at 3.5 GHz (dB)"], rows), ""]
    if len(measured) == len(CORNERS):
        low = min(measured, key=measured.get)
        high = max(measured, key=measured.get)
        text.append(f"S21 spreads by {measured[high] - measured[low]:.2f} dB over the five corners, "
                    f"from {measured[low]:.2f} dB at {low} to {measured[high]:.2f} dB at {high}.")
    else:
        missing = [corner for corner in CORNERS if corner not in measured]
        text.append(f"The spread is not given: S21 was not measured at {', '.join(missing)}.")
    return "\n".join(text) + "\n"


# plot inputs

def bench_figures(path, wanted, absent=None):
    """A command bench's 'name = number' lines, each of wanted (name, label) required, unless
    absent names it and the bench's own lines say why it has none: absent maps a figure to the
    first words of its section and the words that say it (ABSENT_TEXT is then given)."""
    found = {}
    with open(need(path)) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        match = record.FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    for name, (section, reason) in (absent or {}).items():
        if name in found:
            continue
        starts = [k for k, line in enumerate(lines) if line.startswith(section)]
        if len(starts) != 1:
            continue
        block = []
        for line in lines[starts[0] + 1:]:
            if not line.startswith(" "):
                break
            block.append(line)
        if any(reason in line for line in block):
            found[name] = ABSENT_TEXT
    missing = [name for name, _ in wanted if name not in found]
    if missing:
        raise Missing(f"{relative(path)}: no {', '.join(missing)}")
    for name, _ in wanted:
        if found[name] != ABSENT_TEXT and not math.isfinite(float(found[name])):
            raise Missing(f"{relative(path)}: {name} is not a number")
    return found


def bench_rst(run, state, bench, wanted, absent=None):
    """A command bench's figures at each corner, as it printed them."""
    found = {corner: bench_figures(os.path.join(run.bench(corner, bench), "command.log"), wanted, absent)
             for corner in CORNERS}
    body = [[label, *(found[corner][name] for corner in CORNERS)] for name, label in wanted]
    return "\n".join(generated(state, [run]) + [record.table(["figure", *CORNERS], body), ""])


def read_columns(path, columns):
    """Named columns of a csv file as arrays; every value finite, at least two rows."""
    with open(need(path), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise Missing(f"{relative(path)}: empty")
        header = [name.strip() for name in header]
        absent = [name for name in columns if name not in header]
        if absent:
            raise Missing(f"{relative(path)}: no column {', '.join(absent)}")
        index = [header.index(name) for name in columns]
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise Missing(f"{relative(path)}:{number}: {len(fields)} fields, {len(header)} wanted")
            try:
                row = [float(fields[position]) for position in index]
            except ValueError:
                raise Missing(f"{relative(path)}:{number}: unparsed line") from None
            if not all(math.isfinite(value) for value in row):
                raise Missing(f"{relative(path)}:{number}: value not finite")
            rows.append(row)
    if len(rows) < 2:
        raise Missing(f"{relative(path)}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, position] for position, name in enumerate(columns)}


def ampm(phase_deg):
    """Phase change against the lowest step, each wrapped to +/-180 degrees."""
    return np.array([measure.wrap_deg(value - phase_deg[0]) for value in phase_deg])


def read_sparams(path):
    need(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise Missing(f"{relative(path)}: unreadable: {error}") from None
    if network.nports != 2:
        raise Missing(f"{relative(path)}: not a two-port")
    inside = (network.f >= SPAN_HZ[0] * (1 - 1e-9)) & (network.f <= SPAN_HZ[1] * (1 + 1e-9))
    if network.f[0] > SPAN_HZ[0] * (1 + 1e-9) or network.f[-1] < SPAN_HZ[1] * (1 - 1e-9):
        raise Missing(f"{relative(path)}: covers {network.f[0] / 1e9:g}-{network.f[-1] / 1e9:g} GHz, "
                      f"not {SPAN_HZ[0] / 1e9:g}-{SPAN_HZ[1] / 1e9:g}")
    s = network.s[inside]
    k, _ = measure.stability(s)
    with np.errstate(divide="ignore"):
        return {"f": network.f[inside], "s21_db": 20 * np.log10(np.abs(s[:, 1, 0])),
                "s11_db": 20 * np.log10(np.abs(s[:, 0, 0])), "k": k}


def worst_corner(run, row):
    """The corner where a row's figure lies nearest its limit or furthest past it."""
    entries = [entry for entry in run.entries(row) if entry["where"] in CORNERS]
    if not entries:
        raise Missing(f"values.csv of signoff run {run.config}: {row} was not measured at any corner")
    spec = run.specs.get(row)
    if spec is None:
        raise Missing(f"{run.config}: no row {row}")
    if "max" in spec:
        return max(entries, key=lambda entry: entry["number"])["where"]
    return min(entries, key=lambda entry: entry["number"])["where"]


def gather(run, with_model):
    """Every plot's data, read in full before anything is drawn."""
    data = {"steps": {}, "sparams": {}}
    for corner in CORNERS:
        data["steps"][corner] = read_columns(os.path.join(run.bench(corner, "pcomp"), "pcomp_steps.csv"), STEPS)
        data["sparams"][corner] = read_sparams(os.path.join(run.bench(corner, "sp"), "sp.s2p"))
    if not with_model:
        return data
    worst = worst_corner(run, AGREEMENT_ROW)
    data["model"] = {}
    for corner in dict.fromkeys(("tt", worst)):
        folder = run.bench(corner, MODEL_BENCH)
        data["model"][corner] = {
            "transistors": read_columns(os.path.join(folder, "model_transistors.csv"), CURVE),
            "cascade": read_columns(os.path.join(folder, "model_cascade.csv"), CURVE)}
    data["worst"] = worst
    data["spectrum"] = read_columns(os.path.join(run.bench("tt", MODEL_BENCH), "aclr_spectrum.csv"), SPECTRUM)
    aclr = [entry for entry in run.entries(ACLR_ROW) if entry["where"] == "tt"]
    data["aclr"] = f"{aclr[0]['value']} dBc" if aclr else NOT_MEASURED
    return data


# plots

def figure():
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.subplots_adjust(left=0.11, right=0.88, top=0.92, bottom=0.25)
    return fig, axes


def save(fig, path, title, run, state):
    commit, dirty = state
    changes = " with uncommitted changes" if dirty else ""
    fig.text(0.01, 0.012, f"signoff run {run.config}: {run.report['verdict']}, signoff "
             f"{run.report['version']}, commit {commit[:12]}{changes}", fontsize=6.5, color="0.35")
    metadata = {"Title": title, "Source": f"signoff run {run.config}: {run.line}",
                "Software": f"records/datasheet.py, signoff {run.report['version']}",
                "Comment": f"commit {commit}{changes}"}
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # a palette of 128 colours keeps a plot near 25 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    for key, text in metadata.items():
        info.add_text(key, text)
    image.save(path, pnginfo=info, optimize=True)
    record.say(f"datasheet: {relative(path)}")


def below(axes, handles, labels):
    # a legend under the axes, clear of every curve
    axes.figure.legend(handles, labels, loc="lower center", bbox_to_anchor=(0.5, 0.04), ncol=len(labels),
                       frameon=False)


def corner_legend(axes):
    below(axes, [Line2D([], [], color=COLOURS[corner]) for corner in CORNERS], CORNERS)


def plot_gain_pae(data, path, run, state):
    fig, axes = figure()
    right = axes.twinx()
    for corner in CORNERS:
        steps = data["steps"][corner]
        axes.plot(steps["pout_dbm"], steps["gain_db"], "-", color=COLOURS[corner], marker="o", markersize=2.5)
        right.plot(steps["pout_dbm"], steps["pae_pct"], "--", color=COLOURS[corner])
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("gain (dB), solid")
    right.set_ylabel("PAE (%), dashed")
    axes.set_title("Gain and PAE at 3.5 GHz")
    axes.grid(True, alpha=0.3)
    corner_legend(axes)
    save(fig, path, "gain and PAE against output power", run, state)


def plot_ampm(data, path, run, state):
    fig, axes = figure()
    for corner in CORNERS:
        steps = data["steps"][corner]
        axes.plot(steps["pout_dbm"], ampm(steps["phase_deg"]), "-", color=COLOURS[corner],
                  marker="o", markersize=2.5)
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("phase change from the lowest step (deg)")
    axes.set_title("AM-PM at 3.5 GHz")
    axes.grid(True, alpha=0.3)
    corner_legend(axes)
    save(fig, path, "AM-PM against output power", run, state)


def plot_sparams(data, path, run, state):
    fig, axes = figure()
    right = axes.twinx()
    for corner in CORNERS:
        sparams = data["sparams"][corner]
        ghz = sparams["f"] / 1e9
        axes.plot(ghz, sparams["s21_db"], "-", color=COLOURS[corner])
        axes.plot(ghz, sparams["s11_db"], "--", color=COLOURS[corner])
        right.semilogy(ghz, sparams["k"], ":", color=COLOURS[corner])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| solid, |S11| dashed (dB)")
    right.set_ylabel("Rollett K, dotted")
    axes.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    axes.set_title("S-parameters, 50 ohm ports behind the pads")
    axes.grid(True, alpha=0.3)
    corner_legend(axes)
    save(fig, path, "|S21|, |S11| and Rollett K from 0.1 to 12 GHz", run, state)


def plot_model(data, corner, path, run, state):
    curves = data["model"][corner]
    fig, axes = figure()
    right = axes.twinx()
    transistors, cascade = curves["transistors"], curves["cascade"]
    axes.plot(transistors["pout_dbm"], transistors["gain_db"], "o", color="tab:blue", markersize=3.5,
              label="gain, transistors")
    axes.plot(cascade["pout_dbm"], cascade["gain_db"], "-", color="tab:blue", label="gain, model")
    right.plot(transistors["pout_dbm"], ampm(transistors["phase_deg"]), "s", color="tab:red",
               markersize=3.5, label="AM-PM, transistors")
    right.plot(cascade["pout_dbm"], ampm(cascade["phase_deg"]), "--", color="tab:red", label="AM-PM, model")
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("gain (dB)", color="tab:blue")
    right.set_ylabel("AM-PM (deg)", color="tab:red")
    worst = " (model_agreement worst)" if corner == data["worst"] else ""
    axes.set_title(f"Model against transistors at {corner}{worst}")
    axes.grid(True, alpha=0.3)
    handles = axes.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    below(axes, handles, [handle.get_label() for handle in handles])
    save(fig, path, f"model AM-AM and AM-PM against the transistors at {corner}", run, state)


def plot_aclr(data, path, run, state):
    spectrum = data["spectrum"]
    fig, axes = figure()
    mhz = spectrum["offset_hz"] / 1e6
    half, spacing = CHANNEL_HZ / 2e6, SPACING_HZ / 1e6
    axes.axvspan(-half, half, color="tab:blue", alpha=0.12, label="main channel")
    for side in (-1, 1):
        axes.axvspan(side * spacing - half, side * spacing + half, color="tab:red", alpha=0.10,
                     label="adjacent channels" if side > 0 else None)
    axes.plot(mhz, spectrum["psd_dbm_hz"], "-", color="black", linewidth=0.8)
    axes.set_xlabel("offset from 3.5 GHz (MHz)")
    axes.set_ylabel("PSD (dBm/Hz)")
    axes.set_title(f"Model output spectrum at tt, 100 MHz OFDM, ACLR {data['aclr']}")
    axes.grid(True, alpha=0.3)
    below(axes, *axes.get_legend_handles_labels())
    save(fig, path, "ACLR spectrum of the model at tt", run, state)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    record.say(f"datasheet: {relative(path)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The datasheet's generated tables and plots.")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"),
                        help="the folder holding each configuration's signoff run")
    parser.add_argument("--logs", default=os.path.join(ROOT, "build", "datasheet"),
                        help="the folder holding each run's printout, NAME.log")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet"))
    parser.add_argument("--root", default=ROOT, help="the project's root, for the configurations and git")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model and ACLR plots, whose bench has not run")
    options = parser.parse_args(arguments)

    state = commit_state(options.root, options.out)
    runs = [Run(name, config, options.runs, options.root, options.logs) for name, config in configs(options.root)]
    for run in runs:
        record.say(f"datasheet: {run_text(run, state)}")
    homstack = runs[0]

    # read everything, then write
    rows = rows_rst(runs, state)
    spread = spread_rst(homstack, state)
    data = gather(homstack, not options.without_model)
    loop = bench_rst(homstack, state, LOOP_BENCH, LOOP_FIGURES, ABSENT)
    model = None if options.without_model else bench_rst(homstack, state, MODEL_BENCH, MODEL_FIGURES)
    os.makedirs(options.out, exist_ok=True)
    write(os.path.join(options.out, "rows.rst"), rows)
    write(os.path.join(options.out, "s21_spread.rst"), spread)
    write(os.path.join(options.out, "loop.rst"), loop)
    plot_gain_pae(data, os.path.join(options.out, "gain_pae.png"), homstack, state)
    plot_ampm(data, os.path.join(options.out, "ampm.png"), homstack, state)
    plot_sparams(data, os.path.join(options.out, "sparams.png"), homstack, state)
    if options.without_model:
        record.say(f"datasheet: model.rst, {', '.join(MODEL_PLOTS)} left out (--without-model); "
            "any earlier copy stays, with its own run and commit in its metadata")
        return 0
    write(os.path.join(options.out, "model.rst"), model)
    plot_model(data, "tt", os.path.join(options.out, "model_tt.png"), homstack, state)
    plot_model(data, data["worst"], os.path.join(options.out, "model_worst.png"), homstack, state)
    plot_aclr(data, os.path.join(options.out, "aclr.png"), homstack, state)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
