"""Command bench helpers"""

import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "homstack.toml")


def library_cells(config=CONFIG):
    """The library's cells: signoff gives them in $SIGNOFF_NETLIST, so a deck's own includes of
    them go."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    if not cells:
        raise ValueError(f"{config}: no library cells")
    return tuple(cells)


CELLS = library_cells()
LOG_ERROR = re.compile(r"error|abort|timestep too small|singular matrix|no convergence|not converge", re.I)


def write_deck(source, target, header, netlist, replace=None):
    """Copy a bench deck with the run's header and cells in place of its own includes; the
    cells' files go, any other include is kept by its absolute path."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{source}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            path = os.path.normpath(os.path.join(ROOT, os.path.dirname(source), words[1].strip("\"'")))
            if os.path.splitext(os.path.basename(path))[0] not in CELLS:
                body.append(f".include {path}")
            continue
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    if replace:
        text = replace(text)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    return target


def check_log(path):
    """Fail on any line of an ngspice or post log that reports an error."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if LOG_ERROR.search(line):
                raise ValueError(f"{path}:{number}: {line.strip()}")


def run(command, folder, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=env or os.environ.copy())
    if result.returncode != 0:
        raise ValueError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    check_log(log)


def simulate(deck):
    folder = os.path.dirname(deck)
    log = os.path.splitext(deck)[0] + ".log"
    run(["ngspice", "-b", os.path.basename(deck)], folder, log)
