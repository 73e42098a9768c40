"""Record helpers"""

import datetime
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "doc", "records.rst")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def say(text):
    print(text, flush=True)


def stamp(target):
    """The make target, the commit and the date of this run."""
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain",
                            "circuits", "benches", "design", "homstack", "records", "signoff"],
                           capture_output=True, text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = " with uncommitted changes" if dirty else ""
    return f"``make {target}`` at commit {commit}{state}, {date}"


def value(item):
    """A TOML value."""
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def section(title, entries):
    """A TOML table's lines, a blank line after."""
    return [title] + [f"{key} = {value(entry)}" for key, entry in entries.items()] + [""]


def models_head(source, name, about, no_liberty, corners):
    """A derived configuration's opening lines: the amplifier's cells and spice settings from
    source, the kit and the named corners from its locked limits. Returns the amplifier's
    configuration, its limits and the lines."""
    with open(os.path.join(ROOT, source), "rb") as handle:
        amplifier = tomllib.load(handle)
    with open(os.path.join(ROOT, amplifier["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    lines = [f"# {name}: {about}", f'name = "{name}"', 'kind = "models"', f'kit = "{limits["kit"]}"', "",
             "[models]", f"no_liberty = {value(no_liberty)}", ""]
    if amplifier.get("vars"):
        lines += section("[vars]", amplifier["vars"])
    lines += section("[library]", amplifier["library"])
    for cell in amplifier.get("cell", []):
        lines += section("[[cell]]", cell)
    lines += section("[spice]", amplifier["spice"])
    found = [corner for corner in limits["corner"] if corner["name"] in corners]
    missing = sorted(set(corners) - {corner["name"] for corner in found})
    if missing:
        raise ValueError(f"{amplifier['include']}: no corner {', '.join(missing)}")
    for corner in found:
        lines += section("[[corner]]", corner)
    return amplifier, limits, lines


def source(*configs):
    """What the runs simulate: the extracted cells of the configurations, and schematics for the rest."""
    extracted = set()
    for path in configs:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        extracted.update(cell["name"] for cell in config.get("cell", []) if "extracted" in cell)
    if not extracted:
        return "from the schematic netlists"
    return (f"with the signed extracted netlist of {', '.join(sorted(extracted))} and the schematics "
            f"of every other block")


def signoff(*arguments):
    """Run the sign-off command, echo its output, return its exit code and output."""
    command = [os.environ.get("SIGNOFF", "signoff"), *arguments]
    say("$ " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        say("  " + line)
    return result.returncode, result.stdout + result.stderr


def figures(path):
    """Every 'name = number' line of a run's printout, last value kept."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def write_section(name, text):
    """Replace the results between the section's two markers in doc/records.rst."""
    begin, end = f".. {name} results begin", f".. {name} results end"
    with open(RECORDS) as handle:
        document = handle.read()
    if document.count(begin) != 1 or document.count(end) != 1:
        raise ValueError(f"{RECORDS}: no single pair of {name} markers")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    with open(RECORDS, "w") as handle:
        handle.write(f"{head}{begin}\n\n{text.strip()}\n\n{end}{tail}")
    say(f"{name}: results written to doc/records.rst")


def main_guard(main):
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
