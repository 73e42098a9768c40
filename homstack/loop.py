"""Loop gain and margins"""

import re

import numpy as np

from homstack import measure

MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
PROBE_VOLTAGE = "vloop_probe"
PROBE_CURRENT = "iloop_probe"
PROBE_NET = "loop_probe_gate"


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T from a Tian probe's two .ac runs.

    The probe is a voltage source from the cut net x to the device's pin y (V(x) - V(y) is its
    value) and a current source into x. Voltage run: the voltage source at 1, the current source
    at 0; current run: the other way. Each run reads V(x) and the current through the voltage
    source from x to y. T is the return ratio (Y12 + Y21) / (Y11 + Y22) of the two-port that the
    cut leaves, positive at low frequency for negative feedback; the closed loop's poles are the
    zeros of 1 + T (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001)."""
    readings = [np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)]
    shape = readings[0].shape
    if any(reading.shape != shape for reading in readings) or readings[0].size == 0:
        raise ValueError("the four Tian readings differ in length or are empty")
    if not all(np.all(np.isfinite(reading)) for reading in readings):
        raise ValueError("a Tian reading is not finite")
    v1, i1, v2, i2 = readings
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1 / (1 - 1 / inner)
    if not np.all(np.isfinite(t)):
        raise ValueError("the Tian readings give no finite loop gain")
    return t


def unwrapped_phase_deg(t):
    """T's phase in degrees, continuous from the lowest frequency, where it lies in (-180, 180]."""
    phase = np.unwrap(np.angle(t))
    return np.degrees(phase)


def _frequencies(f, t):
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise ValueError("a loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("a loop gain or its frequency is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(t == 0):
        raise ValueError("the loop gain is zero at some frequency")
    return f, t


def _crossing(f, y, index, level):
    """Where y crosses level between points index and index + 1, linear in log f."""
    x0, x1 = np.log10(f[index]), np.log10(f[index + 1])
    y0, y1 = y[index], y[index + 1]
    share = (level - y0) / (y1 - y0)
    return 10 ** (x0 + share * (x1 - x0)), share


def margins(f, t):
    """The phase margin at every unity-gain crossing of T and the gain margin at every phase
    crossing, from the lowest frequency up.

    Phase margin at a crossing: 180 - |phase|, the phase unwrapped from the lowest frequency
    (where it lies in (-180, 180]); a loop whose lag passes 180 degrees before |T| falls to 1
    gets a negative margin. Gain margin at a frequency where the unwrapped phase passes an odd
    multiple of 180 degrees: -20 log10 |T| there, negative where |T| is above 1 (a conditionally
    stable loop). Fails if |T| is 1 or more at the highest frequency: a crossing would lie past
    the sweep."""
    f, t = _frequencies(f, t)
    magnitude_db = 20 * np.log10(np.abs(t))
    phase = unwrapped_phase_deg(t)
    if magnitude_db[-1] >= 0:
        raise ValueError(f"|T| is {magnitude_db[-1]:.1f} dB at {f[-1]:.4g} Hz, the sweep's top: "
                         "a crossing lies past it")
    unity = []
    for index in np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]:
        if magnitude_db[index] == magnitude_db[index + 1]:
            continue
        frequency, share = _crossing(f, magnitude_db, index, 0.0)
        at = phase[index] + share * (phase[index + 1] - phase[index])
        unity.append({"f": float(frequency), "phase_deg": float(at), "pm_deg": float(180 - abs(at))})
    gain = []
    # odd multiples of 180 degrees: (phase - 180) / 360 passes an integer
    turns = np.floor((phase - 180) / 360)
    for index in np.nonzero(np.diff(turns) != 0)[0]:
        level = 180 + 360 * max(turns[index], turns[index + 1])
        frequency, share = _crossing(f, phase, index, level)
        at = magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])
        gain.append({"f": float(frequency), "gm_db": float(-at)})
    return unity, gain


def summary(f, t):
    """A loop's figures: the low-frequency gain, every crossing, the worst phase margin and the
    smallest positive gain margin above the last unity crossing (None where there is none)."""
    unity, gain = margins(f, t)
    f, t = _frequencies(f, t)
    peak = int(np.argmax(np.abs(t)))
    result = {
        "t0": complex(t[0]),
        "t0_db": float(20 * np.log10(abs(t[0]))),
        "t0_phase_deg": float(np.degrees(np.angle(t[0]))),
        "peak_db": float(20 * np.log10(abs(t[peak]))),
        "peak_f": float(f[peak]),
        "unity": unity,
        "gain": gain,
        "pm_deg": None,
        "ugf": None,
        "gm_db": None,
        "gm_f": None,
    }
    if unity:
        worst = min(unity, key=lambda crossing: crossing["pm_deg"])
        result["pm_deg"], result["ugf"] = worst["pm_deg"], worst["f"]
        above = [crossing for crossing in gain if crossing["f"] > unity[-1]["f"]]
        if above:
            nearest = min(above, key=lambda crossing: crossing["gm_db"])
            result["gm_db"], result["gm_f"] = nearest["gm_db"], nearest["f"]
    return result


def read_ac(path, names):
    """Complex columns of an ngspice wrdata file of an .ac run (wr_singlescale, wr_vecnames:
    frequency, then each vector's real and imaginary parts under its name twice)."""
    header, table = measure.read_table(path)
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise ValueError(f"{path}: not an .ac table")
    pairs = header[1:]
    columns = {}
    for index in range(0, len(pairs), 2):
        if pairs[index] != pairs[index + 1]:
            raise ValueError(f"{path}: column {pairs[index]} has no imaginary part")
        columns[pairs[index]] = 1 + index
    result = {"frequency": table[:, 0]}
    for name in names:
        if name.lower() not in columns:
            raise KeyError(f"{path}: no column {name}")
        column = columns[name.lower()]
        result[name] = table[:, column] + 1j * table[:, column + 1]
    return result


def step_response(t, v, t_edge, t_stop, window, band=0.02):
    """A step's size, overshoot and settling on trace v: the level before t_edge (the mean over
    window before it) to the level at t_stop (the mean over window before t_stop). Overshoot is
    the largest excursion past the final level, in the step's direction, in percent of the
    step; settling is the time from t_edge until v stays within band of the step of its final
    level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("a step needs a trace of matching times and values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("a step's trace is not finite or its times do not rise")
    if not (t[0] <= t_edge - window and t_edge < t_stop - window and t_stop <= t[-1]):
        raise ValueError("the step's windows lie outside the trace")
    before = (t >= t_edge - window) & (t <= t_edge)
    after = (t >= t_stop - window) & (t <= t_stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise ValueError("too few points in a step's window")
    start = float(np.mean(v[before]))
    final = float(np.mean(v[after]))
    delta = final - start
    if delta == 0:
        raise ValueError("the trace does not step")
    inside = (t >= t_edge) & (t <= t_stop)
    excursion = (v[inside] - final) * np.sign(delta)
    overshoot = max(0.0, float(np.max(excursion))) / abs(delta) * 100
    outside = np.nonzero(np.abs(v[inside] - final) > band * abs(delta))[0]
    if outside.size == 0:
        raise ValueError("the trace is within its band at the edge: no step")
    last = outside[-1]
    times = t[inside]
    if last + 1 >= times.size:
        raise ValueError("the step has not settled by the end of its window")
    return {"start": start, "final": final, "delta": delta, "overshoot_pct": overshoot,
            "settle": float(times[last + 1] - t_edge)}


def _logical(text):
    """A netlist's lines with each continuation joined to its line."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _mos_nets(words):
    """A MOS instance's drain, gate, source and bulk, or None if the line is no MOS."""
    fields = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() == "m" and len(fields) >= 5:
        return [field.lower() for field in fields[:4]]
    if words[0][0].lower() == "x" and len(fields) == 5 and MOS.match(fields[-1]):
        return [field.lower() for field in fields[:4]]
    return None


def _span(lines, subckt):
    """The indices of a subcircuit's .subckt and .ends lines; fails unless there is one."""
    words_of = [line.split() for line in lines]
    start = [index for index, words in enumerate(words_of)
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower()]
    if len(start) != 1:
        raise ValueError(f"no single .subckt {subckt} in the netlist")
    end = next((index for index in range(start[0] + 1, len(lines))
                if words_of[index] and words_of[index][0].lower() == ".ends"), None)
    if end is None:
        raise ValueError(f".subckt {subckt} has no .ends")
    return start[0], end


def add_to_subckt(text, subckt, added):
    """A copy of a netlist with lines added at the end of one subcircuit; fails unless the
    subcircuit is there once."""
    lines = _logical(text)
    _, end = _span(lines, subckt)
    return "\n".join(lines[:end] + list(added) + lines[end:]) + "\n"


def cut_gate(text, subckt, gate, drain=None, source=None):
    """A copy of a netlist with a Tian probe at the gate pin of the one MOS in subckt whose gate,
    drain and source are the nets named (None matches any): the pin moves to a net of its own,
    the probe's voltage source joins it to the gate net, and its current source feeds the gate
    net. The device's own gate capacitance stays on the pin's side, and everything else that the
    netlist wires to the gate net on the net's side. A capacitance from the gate net to ground
    gives the same T on either side (it adds to Y11 or to Y22 alike), so a lumped wiring
    capacitance of the net, as a C-only extraction writes it, needs no share. Fails, naming the
    nets, if no device or more than one matches."""
    lines = _logical(text)
    want = {"drain": drain, "gate": gate, "source": source}
    words_of = [line.split() for line in lines]
    start, end = _span(lines, subckt)
    described = ", ".join(f"{role} {net}" for role, net in want.items() if net)
    body = range(start + 1, end)
    nets = {word.lower() for index in body for word in words_of[index][1:] if "=" not in word}
    nets.update(word.lower() for word in words_of[start][2:] if "=" not in word)
    if PROBE_NET in nets:
        raise ValueError(f".subckt {subckt} already has a net {PROBE_NET}")
    found = []
    for index in body:
        words = words_of[index]
        if not words or words[0].startswith("*"):
            continue
        terminals = _mos_nets(words)
        if terminals is None:
            continue
        drain_net, gate_net, source_net, _ = terminals
        if all(net is None or net.lower() == actual
               for net, actual in zip((drain, gate, source), (drain_net, gate_net, source_net))):
            found.append(index)
    if not found:
        raise ValueError(f"no MOS in {subckt} with {described}")
    if len(found) > 1:
        names = ", ".join(words_of[index][0] for index in found)
        raise ValueError(f"{len(found)} MOS in {subckt} with {described}: {names}")
    index = found[0]
    words = list(words_of[index])
    positions = [position for position, word in enumerate(words[1:], start=1) if "=" not in word]
    words[positions[1]] = PROBE_NET
    device = words[0]
    probe = [
        f"* Tian probe at {device}'s gate: the pin on {PROBE_NET}, the net {gate} on the source's other side",
        f"{PROBE_VOLTAGE} {gate} {PROBE_NET} dc 0 ac 1",
        f"{PROBE_CURRENT} 0 {gate} dc 0 ac 0",
    ]
    copy = lines[:index] + [" ".join(words)] + probe + lines[index + 1:]
    return "\n".join(copy) + "\n", device


def loop_gain(voltage_path, current_path, instance):
    """Frequencies and T from a probed deck's two .ac tables, each with the device pin's voltage
    v(INSTANCE.loop_probe_gate) and the probe's current i(v.INSTANCE.vloop_probe). The cut net's
    voltage is the pin's plus the probe's value: 1 in the voltage run, 0 in the current run."""
    pin = f"v({instance}.{PROBE_NET})"
    current = f"i(v.{instance}.{PROBE_VOLTAGE})"
    voltage_run = read_ac(voltage_path, [pin, current])
    current_run = read_ac(current_path, [pin, current])
    f = voltage_run["frequency"]
    if f.shape != current_run["frequency"].shape or not np.allclose(f, current_run["frequency"], rtol=1e-9):
        raise ValueError(f"{voltage_path} and {current_path} differ in frequency")
    t = tian(voltage_run[pin] + 1, voltage_run[current], current_run[pin], current_run[current])
    return f, t
