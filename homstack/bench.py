"""Command bench helpers"""

import os
import re
import subprocess

import numpy as np

from homstack import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG_ERROR = re.compile(r"error|abort|timestep too small|singular matrix|no convergence|not converge", re.I)
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.I | re.M)


def subckt_names(path):
    """The subcircuits that a netlist file defines, in lower case; a missing file fails."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path, errors="replace") as handle:
        return {match.group(1).lower() for match in SUBCKT.finditer(handle.read())}


def write_deck(source, target, header, netlist, replace=None):
    """Copy a bench deck with the run's header and cells in place of its own includes: an
    include whose subcircuits the run's netlist defines goes, any other is kept by its absolute
    path. An include that the netlist defines only in part, or a missing one, fails."""
    defined = subckt_names(netlist)
    if not defined:
        raise ValueError(f"{netlist}: defines no subcircuit")
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{source}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            path = os.path.normpath(os.path.join(ROOT, os.path.dirname(source), words[1].strip("\"'")))
            own = subckt_names(path)
            if own and own <= defined:
                continue
            if own & defined:
                raise ValueError(f"{source}: {path} defines {', '.join(sorted(own - defined))} beside "
                                 f"{', '.join(sorted(own & defined))} of {netlist}")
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


# The model's blocks run apart: the driver block (source and pad, inres, driver, interstage
# and compensator into the stack at its bias, drain held) and the stack block (its gate driven
# over what the driver reached). The model bench and driver_stress share them.
FREQ = 3.5e9
STEP_PERIODS = 40
WINDOW = 12
OP_TOLERANCE = 1e-3
PIN_LOW = -25.0
STACK_TOP_DB = 1.0
DRIVER_NODES = ["g", "d", "vcas", "in", "n1", "vbs", "vbd", "vg2", "vg3", "vg4"]
STACK_NODES = ["in", "n1", "n2", "n3", "out", "vbs", "vg2", "vg3", "vg4"]


def step_levels(text, levels, name="vlvl", count="nstep"):
    """A deck's stepped source rewritten to levels: the first lasts three steps, each change
    comes tedge after a step's end, so at a zero crossing of the tone."""
    levels = [float(level) for level in levels]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("step levels must rise")
    points = [f"0 {levels[0]:.3f} {{3*tstep}} {levels[0]:.3f}"]
    for index, level in enumerate(levels[1:], start=3):
        points.append(f"{{{index}*tstep+tedge}} {level:.3f} {{{index + 1}*tstep}} {level:.3f}")
    rows = ["+ " + " ".join(points[i:i + 3]) for i in range(0, len(points), 3)]
    element = "\n".join([f"{name} {name[1:]} 0 dc {levels[0]:.3f} pwl("] + rows) + ")"
    pattern = re.compile(rf"^{name} .*?\)$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"no single element {name} in the deck")
    text = pattern.sub(lambda _: element, text)
    total = len(levels) + 2
    pattern = re.compile(rf"\b{count}=\d+\b")
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"no single .param {count} in the deck")
    return pattern.sub(f"{count}={total}", text)


def block_steps(path, level, reference, output, nodes):
    """Per step of a block's transient: its level, the input and output phasors and the mean of
    each node over the last window."""
    names = ["time", level, reference, output] + [f"v({node})" for node in nodes]
    data = measure.distinct_times(measure.read_wrdata(path, list(dict.fromkeys(names))))
    t = data["time"]
    rows = []
    for value, _, t_end in measure.steps(t, data[level], FREQ, STEP_PERIODS):
        later = measure.phasor(t, data[output], FREQ, t_end, WINDOW)
        earlier = measure.phasor(t, data[output], FREQ, t_end - WINDOW / FREQ, WINDOW)
        rows.append({
            "level": value,
            "end": t_end,
            "input": measure.phasor(t, data[reference], FREQ, t_end, WINDOW),
            "output": later,
            "drift": measure.drift_db(earlier, later),
            "mean": {node: measure.window_mean(t, data[f"v({node})"], t_end, WINDOW, FREQ)
                     for node in nodes},
        })
    return data, rows


def check_start(op_path, data, nodes):
    """The transient must start from the converged operating point."""
    operating = measure.read_wrdata(op_path, [f"v({node})" for node in nodes])
    start = max(abs(float(operating[f"v({node})"][0]) - data[f"v({node})"][0]) for node in nodes)
    if start > OP_TOLERANCE:
        raise ValueError(f"{op_path}: the transient starts {start * 1e3:.1f} mV off the operating point")
    return {node: float(operating[f"v({node})"][0]) for node in nodes}


def relative(rows):
    """Input amplitudes and output phasors relative to the input's phase."""
    amplitude = np.array([abs(row["input"]) for row in rows])
    out = np.array([row["output"] * np.conj(row["input"]) / abs(row["input"]) for row in rows])
    return amplitude, out


def driver_block(folder, header, netlist, replace=None, nodes=()):
    """The driver block's stepped transient: source power in dBm against the stack gate's
    phasor relative to the source's, the rows of block_steps and the operating point. nodes
    are saved beside the bias nodes."""
    nodes = list(dict.fromkeys(DRIVER_NODES + list(nodes)))

    def edit(text):
        text = replace(text) if replace else text
        return save_nodes(text, "model_driver.data", nodes)

    deck = write_deck("benches/model_driver.sp", os.path.join(folder, "model_driver.sp"), header, netlist,
                      replace=edit)
    simulate(deck)
    data, rows = block_steps(os.path.join(folder, "model_driver.data"), "v(pav)", "v(src)", "v(in)",
                             DRIVER_NODES)
    operating = check_start(os.path.join(folder, "model_driver_op.data"), data, DRIVER_NODES)
    pav = np.array([row["level"] for row in rows])
    if pav[0] != PIN_LOW:
        raise ValueError(f"the driver block starts at {pav[0]} dBm, not {PIN_LOW}")
    _, out = relative(rows)
    return {"deck": deck, "data": data, "rows": rows, "operating": operating, "pav": pav, "output": out}


def stack_block(folder, header, netlist, gate):
    """The stack block's stepped transient, its gate driven at the amplitudes gate (volts, rising)
    and STACK_TOP_DB past the last: gate amplitudes against output phasors at the load."""
    levels = list(20 * np.log10(gate)) + [20 * np.log10(gate[-1]) + STACK_TOP_DB]
    deck = write_deck("benches/model_stack.sp", os.path.join(folder, "model_stack.sp"), header, netlist,
                      replace=lambda text: step_levels(text, levels))
    simulate(deck)
    data, rows = block_steps(os.path.join(folder, "model_stack.data"), "v(lvl)", "v(in)", "v(pout)",
                             STACK_NODES)
    operating = check_start(os.path.join(folder, "model_stack_op.data"), data, STACK_NODES)
    amplitude, out = relative(rows)
    return {"data": data, "rows": rows, "operating": operating, "input": amplitude, "output": out}


def gate_margin(pav, gate, stack_in, stack_out):
    """R4's figures at the stack gate, in dBm into the model's 50 ohm: the drive that the stack
    needs at its own P1dB, the driver's output P1dB, and the stack's output P1dB at the load."""
    from homstack import model

    _, driver_p1db = measure.p1db(pav, model.amplitude_to_dbm(np.abs(gate)))
    stack_drive, stack_p1db = measure.p1db(model.amplitude_to_dbm(np.abs(stack_in)),
                                           model.amplitude_to_dbm(np.abs(stack_out)))
    return stack_drive, driver_p1db, stack_p1db


def save_nodes(text, data_file, nodes):
    """A deck's save line and its wrdata line for data_file, each given the nodes it lacks."""
    lines = text.split("\n")
    found = {"save": 0, "wrdata": 0}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["save"]:
            kind, have = "save", set(words[1:])
            added = [node for node in nodes if node not in have]
        elif words[:2] == ["wrdata", data_file]:
            kind, have = "wrdata", set(words[2:])
            added = [f"v({node})" for node in nodes if f"v({node})" not in have]
        else:
            continue
        found[kind] += 1
        lines[index] = " ".join(words + added)
    if found != {"save": 1, "wrdata": 1}:
        raise ValueError(f"no single save line and wrdata {data_file} line in the deck")
    return "\n".join(lines)
