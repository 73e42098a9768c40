"""edges figures"""

import os

import numpy as np

from benches.idle import BIAS, CURRENTS, SUPPLIES, supply_power
from homstack import measure, netlist, post

# the bias's own devices, and the inner nodes that tell its two states apart
BIAS_CELL = "xpa.xbias."
INNER = ("xpa.xbias.t", "xpa.nr", "xpa.xbias.p")
NODES = BIAS + INNER
REFERENCE = "vref#branch"

# runs, each in its own file: (file, short name, description, how it ends, the supply ramped
# slowly or None). A run that ends "up" has both supplies and the reference up over its last
# WINDOW_NS; one that ends "down" has both supplies at zero for its last AFTER_NS.
RUNS = (("edges_together.data", "together", "both supplies and the reference up together", "up", None),
        ("edges_vdd_first.data", "vdd_first", "vdd up first, down first, up first again", "up", None),
        ("edges_vdrv_first.data", "vdrv_first", "vdrv up first, down first, up first again", "up", None),
        ("edges_late.data", "late", "reference 10 ns after the supplies", "up", None),
        ("edges_missing.data", "missing", "reference missing through a supply cycle, arriving at 1 us", "up", None),
        ("edges_vdd_slow_0.data", "vdd_slow_0", "vdd up and down over 2 us each, vdrv at zero", "down", "vdd"),
        ("edges_vdd_slow_top.data", "vdd_slow_top", "vdd down and up over 2 us each, vdrv at its top", "up", "vdd"),
        ("edges_vdrv_slow_0.data", "vdrv_slow_0", "vdrv up and down over 2 us each, vdd at zero", "down", "vdrv"),
        ("edges_vdrv_slow_top.data", "vdrv_slow_top", "vdrv down and up over 2 us each, vdd at its top", "up",
         "vdrv"),
        ("edges_high_current.data", "high_current", "start from the high-current state, everything up", "up", None))
HIGH_CURRENT = "edges_high_current.data"

WINDOW_NS = 10
# the bias settles within 60 ns of supplies that come up over 20 ns
SETTLE_NS = 60
AFTER_NS = 20
# a slow ramp takes at least a microsecond from zero to its top
SLOW_NS = 1000
# the high-current start must begin at several times the operating point's power
HIGH_START = 3.0
TOLERANCE_V = 1e-4
TOLERANCE_A = 1e-9


def last_change(t, trace, final, tolerance):
    # the last time the trace stands away from its final value
    away = np.flatnonzero(np.abs(trace - final) > tolerance)
    return float(t[away[-1]]) if away.size else float(t[0])


def end_window(path, data, tops):
    """The settled window at the end of a run that ends with both supplies and the reference
    up: the last WINDOW_NS, at least SETTLE_NS after the last edge of any of them."""
    t = data["time"]
    edges = []
    for supply in SUPPLIES:
        if abs(data[supply][-1] - tops[supply]) > TOLERANCE_V:
            raise ValueError(f"{path}: the run ends with {supply} at {data[supply][-1]:.4f} V, not at its top "
                             f"{tops[supply]:.4f} V")
        edges.append(last_change(t, data[supply], tops[supply], TOLERANCE_V))
    if abs(data[REFERENCE][-1] - tops[REFERENCE]) > TOLERANCE_A:
        raise ValueError(f"{path}: the run ends with the reference at {data[REFERENCE][-1] * 1e6:.3f} uA")
    edges.append(last_change(t, data[REFERENCE], tops[REFERENCE], TOLERANCE_A))
    stop = float(t[-1])
    start = stop - WINDOW_NS * 1e-9
    if start < max(edges) + SETTLE_NS * 1e-9 - 1e-12:
        raise ValueError(f"{path}: the window at {start * 1e9:.1f} ns is less than {SETTLE_NS} ns after the last "
                         f"edge at {max(edges) * 1e9:.1f} ns")
    return start, stop


def ends_down(path, data):
    # both supplies at zero for the run's last AFTER_NS
    t = data["time"]
    for supply in SUPPLIES:
        zero = last_change(t, data[supply], 0.0, TOLERANCE_V)
        if abs(data[supply][-1]) > TOLERANCE_V or t[-1] - zero < AFTER_NS * 1e-9 - 1e-12:
            raise ValueError(f"{path}: {supply} is not at zero for the last {AFTER_NS} ns of the run")


def slow_edges(path, t, trace, other, slow, tops):
    """The slow supply must rise once and fall once over at least SLOW_NS each (an edge is a
    stretch strictly between zero and its top), the other supply held at zero or at its top
    through each of those edges; faster edges may come besides."""
    other_name = SUPPLIES[1 - SUPPLIES.index(slow)]
    moving = (trace > TOLERANCE_V) & (trace < tops[slow] - TOLERANCE_V)
    found = set()
    changes = np.flatnonzero(np.diff(moving.astype(int))) + 1
    for first, last in zip(np.concatenate(([0], changes)), np.concatenate((changes, [t.size]))):
        if not moving[first] or t[last - 1] - t[first] < SLOW_NS * 1e-9:
            continue
        held = other[first:last]
        if not (np.all(np.abs(held) <= TOLERANCE_V) or np.all(np.abs(held - tops[other_name]) <= TOLERANCE_V)):
            raise ValueError(f"{path}: {other_name} is neither at zero nor at its top while {slow} ramps at "
                             f"{t[first] * 1e9:.0f} ns")
        found.add("rise" if trace[last - 1] > trace[first] else "fall")
    for direction in ("rise", "fall"):
        if direction not in found:
            raise ValueError(f"{path}: {slow} has no {direction} of {SLOW_NS} ns or more")


def check_run(path, data, tops, ends, slow):
    """Refuse a run that is not the one described: a supply that never comes up, an end that
    is not the one expected, or slow edges that are not there. Returns the settled window for
    a run that ends up, else None."""
    t = data["time"]
    for supply in SUPPLIES:
        if slow is None or supply == slow:
            if data[supply].max() < tops[supply] - TOLERANCE_V:
                raise ValueError(f"{path}: {supply} never reaches its top")
    if slow is not None:
        slow_edges(path, t, data[slow], data[SUPPLIES[1 - SUPPLIES.index(slow)]], slow, tops)
    if ends == "up":
        return end_window(path, data, tops)
    if ends == "down":
        ends_down(path, data)
        return None
    raise ValueError(f"{path}: no end '{ends}'")


def worst_pair(traces, devices, scale):
    # worst terminal pair and where on the scale it falls
    value, device, pair = measure.vmax(traces, devices)
    terminals = dict(zip("dgsb", next(d[1:] for d in devices if d[0] == device)))

    def node(name):
        return np.zeros_like(scale) if name.lower() in measure.GROUND else traces[name]

    index = int(np.argmax(np.abs(node(terminals[pair[0]]) - node(terminals[pair[1]]))))
    return value, device, pair, float(scale[index])


def departure_pct(power, reference):
    """|P / P_op - 1| in percent; the operating point's power must be positive."""
    if not reference > 0:
        raise ValueError(f"the operating point's supply power is {reference * 1e3:.3f} mW")
    return abs(power / reference - 1.0) * 100.0


def worst(results):
    """The largest of (value, ...) tuples; none fails."""
    if not results:
        raise ValueError("no run to judge")
    return max(results, key=lambda result: result[0])


def converged(path):
    """Refuse a run log in which an operating point failed and ngspice went on from a
    transient one: the high-current start and the operating point need a converged one."""
    with open(path) as handle:
        if "transient op" in handle.read().lower():
            raise ValueError(f"{path}: an operating point did not converge")


def judge(folder, devices):
    """Every run's checks and figures from the files in folder, for the given MOS devices:
    the lines to print and the figures, (name, value) each."""
    bias_devices = [device for device in devices if device[0].startswith(BIAS_CELL)]
    if not bias_devices:
        raise ValueError(f"no MOS device in {BIAS_CELL.rstrip('.')}")
    names = netlist.terminal_nodes(devices)
    columns = list(dict.fromkeys(list(SUPPLIES) + list(CURRENTS) + [REFERENCE] + names + list(NODES)))

    # the operating point: supply tops, reference, power and bias nodes
    point = measure.read_wrdata(os.path.join(folder, "edges_op.data"), columns)
    tops = {name: float(point[name][0]) for name in list(SUPPLIES) + [REFERENCE]}
    p_op = float(supply_power(point)[0])

    lines = [f"operating point: {p_op * 1e3:.3f} mW, vdd {tops['vdd']:.4f} V, vdrv {tops['vdrv']:.4f} V, "
             f"reference {tops[REFERENCE] * 1e6:.1f} uA"]
    everywhere, bias, departures, ends = [], [], [], {}
    for path, name, label, end, slow in RUNS:
        data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, path), ["time"] + columns))
        t = data["time"]
        window = check_run(path, data, tops, end, slow)
        power = supply_power(data)
        if path == HIGH_CURRENT:
            if power[0] < HIGH_START * p_op or data["xpa.vbs"][0] < tops["vdrv"] - 0.1:
                raise ValueError(f"{path}: the run starts at {power[0] * 1e3:.1f} mW with vbs at "
                                 f"{data['xpa.vbs'][0]:.4f} V, not in the high-current state")
            lines.append(f"{name}: starts at {power[0] * 1e3:.1f} mW, vbs {data['xpa.vbs'][0]:.4f} V")
        traces = {node: data[node] for node in names}
        value, device, pair, at = worst_pair(traces, devices, t)
        everywhere.append((value, device, pair, name, at))
        value_b, device_b, pair_b, at_b = worst_pair(traces, bias_devices, t)
        bias.append((value_b, device_b, pair_b, name, at_b))
        line = (f"{name}: {label}; {value:.4f} V on {device} {pair} at {at * 1e9:.2f} ns; bias "
                f"{value_b:.4f} V on {device_b} {pair_b} at {at_b * 1e9:.2f} ns")
        if window is not None:
            start, stop = window
            held = measure.time_average(t, power, start, stop)
            error = departure_pct(held, p_op)
            departures.append((error, name, held))
            ends[name] = {node: float(np.interp(stop, t, data[node])) for node in NODES}
            line += f"; {held * 1e3:.3f} mW over {start * 1e9:.0f}-{stop * 1e9:.0f} ns, {error:.3f} % from the op"
        lines.append(line)

    # bias nodes at the end of every run that ends up, beside the operating point's
    lines.append("bias nodes at the end of each run, V: " + " ".join(["op"] + list(ends)))
    for node in NODES:
        lines.append(f"  {node:22s} {point[node][0]:8.4f} " + " ".join(f"{ends[run][node]:8.4f}" for run in ends))

    top = worst(everywhere)
    top_bias = worst(bias)
    top_error = worst(departures)
    lines.append(f"vmax_ramp at {top[1]} {top[2]} in {top[3]} at {top[4] * 1e9:.2f} ns")
    lines.append(f"bias_vmax at {top_bias[1]} {top_bias[2]} in {top_bias[3]} at {top_bias[4] * 1e9:.2f} ns")
    lines.append(f"startup worst in {top_error[1]}: {top_error[2] * 1e3:.3f} mW against {p_op * 1e3:.3f} mW")
    return lines, [("vmax_ramp_v", top[0]), ("bias_vmax_v", top_bias[0]), ("startup_err_pct", top_error[0]),
                   ("p_op_mw", p_op * 1e3)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "run.sp")
    devices = netlist.mos_devices(deck, list(NODES) + list(SUPPLIES))
    converged(os.path.join(folder, "run.log"))
    post.emit(*judge(folder, devices))


if __name__ == "__main__":
    post.run(main, "edges")
