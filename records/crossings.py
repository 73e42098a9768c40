"""Crossings record"""

import json
import os
import tomllib

import record

# the specification's ranges at the points that the locked corners leave out
CROSSINGS = (
    {"name": "ss_rclow_hot", "process": "ss", "vdd": 3.135, "temp": 85, "res": "low", "cap": "low", "vdrv": 1.71},
    {"name": "ff_hot_low", "process": "ff", "vdd": 3.135, "temp": 85, "res": "low", "cap": "low", "vdrv": 1.71},
    {"name": "tt_cold", "process": "tt", "vdd": 3.3, "temp": -40, "vdrv": 1.8},
    {"name": "tt_hot", "process": "tt", "vdd": 3.3, "temp": 85, "vdrv": 1.8},
)
SOURCES = ("signoff/homstack.toml", "signoff/stack.toml")
CONFIG = "build/crossings/crossings.toml"


def configuration():
    """The crossings configuration: the locked benches and rows, the crossings as corners."""
    loaded = []
    for path in SOURCES:
        with open(os.path.join(record.ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        with open(os.path.join(record.ROOT, config["include"]), "rb") as handle:
            limits = tomllib.load(handle)
        loaded.append((config, limits))
    (amplifier, amplifier_limits), (stack, stack_limits) = loaded
    benches = amplifier["bench"] + stack["bench"]
    names = {bench["name"] for bench in benches}

    # rows whose bench exists, each at every crossing and without mismatch samples
    everywhere = {row["figure"] for row in amplifier_limits["spec"] if "corners" not in row and "samples" not in row}
    rows, left = [], []
    for row in amplifier_limits["spec"] + amplifier.get("spec", []) + stack_limits["spec"]:
        if row["figure"].split(".")[0] not in names:
            left.append(row)
        elif "samples" not in row and not ("corners" in row and row["figure"] in everywhere):
            rows.append({key: entry for key, entry in row.items() if key not in ("corners", "reason")})

    lines = ["# crossings: the locked benches and rows at the crossings (written by records/crossings.py)",
             'name = "crossings"', f'kind = "{amplifier_limits["kind"]}"', f'kit = "{amplifier_limits["kit"]}"', ""]
    lines += record.section("[models]", amplifier_limits["models"])
    lines += record.section("[library]", amplifier["library"])
    for cell in amplifier.get("cell", []):
        lines += record.section("[[cell]]", cell)
    lines += record.section("[spice]", amplifier["spice"])
    for corner in CROSSINGS:
        entries = {key: entry for key, entry in corner.items() if key != "vdrv"}
        entries["params"] = {"vdrv": corner["vdrv"]}
        lines += record.section("[[corner]]", entries)
    for bench in benches:
        lines += record.section("[[bench]]", bench)
    for row in rows:
        lines += record.section("[[spec]]", row)
    path = os.path.join(record.ROOT, CONFIG)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return rows, left


def limit(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    return " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")


def main():
    rows, left = configuration()
    record.say(f"crossings: {CONFIG} written, {len(rows)} rows at {len(CROSSINGS)} crossings")
    stamp = record.stamp("crossings")
    code, _ = record.signoff("run", CONFIG, "--only", "spec")
    folder = os.path.join(record.ROOT, "build/signoff/crossings")
    with open(os.path.join(folder, "report.json")) as handle:
        items = {item["name"]: item for item in json.load(handle)["checks"]["spec"]["items"]}

    # each run's own printout, one line a row, one column a crossing
    names = [corner["name"] for corner in CROSSINGS]
    lines = []
    for row in rows:
        bench, figure = row["figure"].split(".")
        cells = []
        for name in names:
            # a deck's figures are in its post's printout, a command bench's in its own
            printed = os.path.join(folder, "spec", bench, name, "post.log")
            if not os.path.isfile(printed):
                printed = os.path.join(folder, "spec", bench, name, "command.log")
            found = record.figures(printed) if os.path.isfile(printed) else {}
            cells.append(f"{found[figure]:g}" if figure in found else "no value")
        item = items.get(row["name"], {"status": "not run", "text": ""})
        status = "stretch" if row.get("stretch") else item["status"]
        lines.append([row["name"], f"``{row['figure']}``", limit(row), *cells, status])
    text = [f"Made by {stamp}, {record.source(CONFIG)}; "
            f"signoff exited with {code}.", "",
            record.table(["row", "figure", "limit", *names, "signoff"], lines), ""]
    failed = [f"- {name}: {item['text']}" for name, item in items.items() if item["status"] != "pass"]
    if failed:
        text += ["What signoff reported for each row that failed:", ""] + failed + [""]
    if left:
        text += ["Not run, since their bench is not built: "
                 + ", ".join(row["name"] for row in left) + "."]
    record.write_section("crossings", "\n".join(text))
    return 0


if __name__ == "__main__":
    record.main_guard(main)
