"""Edges post tests, on synthetic runs built here."""

import os

import numpy as np
import pytest

from script import load

edges = load("benches/edges.py", "edges_post")

TOPS = {"vdd": 3.3, "vdrv": 1.8, "vref#branch": 100e-6}
# the operating point: 20 mA from vdd and 5 mA from vdrv, 75 mW
IDD, IDRV = 0.020, 0.005
P_OP = 3.3 * IDD + 1.8 * IDRV
# one bias device and one stack device, on nets that the runs write
DEVICES = [("xpa.xbias.xnc", "xpa.xbias.t", "xpa.vg2", "xpa.nr", "xpa.nr"),
           ("xpa.xstack.xm2", "xpa.n2", "xpa.vg2", "xpa.n1", "xpa.n1")]
LEVEL = 0.5


def edge(t, start, length):
    return np.clip((t - start) / length, 0, 1)


def shapes(name):
    """Time and the supplies' and reference's shapes (0 to 1) of each run as the deck makes it,
    on a coarse grid."""
    t = np.linspace(0, 4520e-9, 453) if "slow_top" in name else np.linspace(0, 4200e-9, 421)
    up = edge(t, 1e-9, 20e-9)
    if name in ("together", "late", "vdd_first", "vdrv_first", "missing"):
        t = np.linspace(0, 1200e-9, 601)
        up = edge(t, 1e-9, 20e-9)
        vdd = vdrv = up
        ref = edge(t, 30e-9, 20e-9) if name == "late" else edge(t, 1e-9, 20e-9)
        if name == "missing":
            vdd = vdrv = up - edge(t, 600e-9, 20e-9) + edge(t, 700e-9, 20e-9)
            ref = edge(t, 1000e-9, 20e-9)
        if name in ("vdd_first", "vdrv_first"):
            first = up - edge(t, 300e-9, 20e-9) + edge(t, 540e-9, 20e-9)
            second = edge(t, 120e-9, 20e-9) - edge(t, 420e-9, 20e-9) + edge(t, 660e-9, 20e-9)
            vdd, vdrv = (first, second) if name == "vdd_first" else (second, first)
        return t, vdd, vdrv, ref
    if name == "high_current":
        t = np.linspace(0, 400e-9, 201)
        ones = np.ones_like(t)
        return t, ones, ones, ones
    if name.endswith("slow_0"):
        slow = edge(t, 1e-9, 2000e-9) - edge(t, 2100e-9, 2000e-9)
        zero = np.zeros_like(t)
        return (t, slow, zero, up) if name.startswith("vdd") else (t, zero, slow, up)
    slow = up - edge(t, 120e-9, 2000e-9) + edge(t, 2220e-9, 2000e-9)
    return (t, slow, up, up) if name.startswith("vdd") else (t, up, slow, up)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(np.atleast_1d(columns[name]) for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def nodes(size, value=LEVEL):
    return {node: np.full(size, value) for node in edges.NODES}


def build(folder, power_steps=None, spikes=None, skip=None):
    """The op and every run in folder. power_steps: {run: fraction} raises vdd's current by
    that fraction from 100 ns before the end; spikes: {run: (node, volts)} puts one sample of
    node at volts mid-run."""
    power_steps = power_steps or {}
    spikes = spikes or {}
    op = {"vdd": 3.3, "vdrv": 1.8, "vvdd#branch": -IDD, "vvdrv#branch": -IDRV, "vref#branch": 100e-6}
    op.update({node: LEVEL for node in edges.NODES})
    write(os.path.join(folder, "edges_op.data"), op)
    for path, name, *_ in edges.RUNS:
        if name == skip:
            continue
        t, vdd, vdrv, ref = shapes(name)
        columns = {"time": t, "vdd": 3.3 * vdd, "vdrv": 1.8 * vdrv, "vref#branch": 100e-6 * ref}
        idd = IDD * vdd * (1 + power_steps.get(name, 0.0) * (t > t[-1] - 100e-9))
        columns.update({"vvdd#branch": -idd, "vvdrv#branch": -IDRV * vdrv})
        columns.update(nodes(t.size))
        if name == "high_current":
            # ten times the current at the start, back to the operating point by 100 ns
            fall = np.clip(1 - t / 100e-9, 0, 1)
            columns["vvdd#branch"] = columns["vvdd#branch"] * (1 + 9 * fall)
            columns["xpa.vbs"] = LEVEL + (1.77 - LEVEL) * fall
        if name in spikes:
            node, volts = spikes[name]
            columns[node] = columns[node].copy()
            columns[node][t.size // 2] = volts
        write(os.path.join(folder, path), columns)


def figures(folder):
    return dict(edges.judge(str(folder), DEVICES)[1])


def test_a_known_power_step_gives_its_departure(tmp_path):
    # vdd's current 1.5 % high over the window: 1.5 % of 66 mW in 75 mW
    build(tmp_path, power_steps={"late": 0.015})
    assert figures(tmp_path)["startup_err_pct"] == pytest.approx(1.5 * 66 / 75, rel=1e-6)
    assert figures(tmp_path)["p_op_mw"] == pytest.approx(75.0)


@pytest.mark.parametrize("first, second", [(0.015, -0.005), (-0.005, 0.015)])
def test_the_worst_departure_is_found_in_either_run(tmp_path, first, second):
    build(tmp_path, power_steps={"vdd_first": first, "high_current": second})
    lines, found = edges.judge(str(tmp_path), DEVICES)
    assert dict(found)["startup_err_pct"] == pytest.approx(1.5 * 66 / 75, rel=1e-6)
    worst_run = "vdd_first" if first > abs(second) else "high_current"
    assert any(line.startswith(f"startup worst in {worst_run}:") for line in lines)


def test_a_run_that_ends_down_is_not_judged_for_start_up(tmp_path):
    # the slow runs with the other supply at zero end with no power at all: judged, they
    # would read 100 %
    build(tmp_path)
    assert figures(tmp_path)["startup_err_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bias_v, stack_v", [(1.85, 1.95), (1.95, 1.85)])
def test_vmax_over_every_device_and_over_the_bias_alone(tmp_path, bias_v, stack_v):
    # the bias device's drain spikes in one run, the stack device's in another
    build(tmp_path, spikes={"vdd_slow_0": ("xpa.xbias.t", bias_v + LEVEL), "missing": ("xpa.n2", stack_v + LEVEL)})
    found = figures(tmp_path)
    assert found["vmax_ramp_v"] == pytest.approx(max(bias_v, stack_v))
    assert found["bias_vmax_v"] == pytest.approx(bias_v)


@pytest.mark.parametrize("first, second", [(1.2, 0.4), (0.4, 1.2)])
def test_worst_pair_found_in_either_device(first, second):
    devices = [("m1", "a", "b", "0", "0"), ("m2", "b", "c", "a", "a")]
    scale = np.linspace(0, 1, 11)
    traces = {"a": np.zeros(11), "b": np.zeros(11), "c": np.zeros(11)}
    traces["a"][3] = first
    traces["c"][7] = second
    value, device, pair, at = edges.worst_pair(traces, devices, scale)
    assert value == pytest.approx(max(first, second))
    assert device == ("m1" if first > second else "m2")
    assert at == pytest.approx(0.3 if first > second else 0.7)
    assert pair == "dg"


@pytest.mark.parametrize("power, expected", [(0.0765, 2.0), (0.0735, 2.0), (0.075, 0.0), (0.15, 100.0)])
def test_departure_is_symmetric_and_in_percent(power, expected):
    assert edges.departure_pct(power, 0.075) == pytest.approx(expected)


def test_departure_refuses_a_dead_operating_point():
    with pytest.raises(ValueError):
        edges.departure_pct(0.075, 0.0)


def test_a_missing_run_fails(tmp_path):
    build(tmp_path, skip="vdrv_slow_top")
    with pytest.raises(OSError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_missing_column_fails(tmp_path):
    build(tmp_path)
    path = os.path.join(tmp_path, "edges_late.data")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("vref#branch", "vref_gone", 1))
    with pytest.raises(KeyError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_garbled_line_fails(tmp_path):
    build(tmp_path)
    path = os.path.join(tmp_path, "edges_together.data")
    with open(path, "a") as handle:
        handle.write("1.0 nan\n")
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES)


def test_no_bias_device_fails(tmp_path):
    build(tmp_path)
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES[1:])


def test_the_synthetic_runs_pass_as_built(tmp_path):
    build(tmp_path)
    found = figures(tmp_path)
    assert found["startup_err_pct"] == pytest.approx(0.0, abs=1e-9)
    # every terminal net at one level: no pair holds a voltage
    assert found["vmax_ramp_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["bias_vmax_v"] == pytest.approx(0.0, abs=1e-9)


def run(name, t_end_ns=200.0, vdd_top=True, ref_up=True, last_edge_ns=1.0):
    t = np.linspace(0, t_end_ns * 1e-9, int(t_end_ns) + 1)
    up = edge(t, last_edge_ns * 1e-9, 20e-9)
    return {"time": t, "vdd": 3.3 * up * (1 if vdd_top else 0.9), "vdrv": 1.8 * up,
            "vref#branch": 100e-6 * up * (1 if ref_up else 0)}


def test_end_window_is_the_last_ten_nanoseconds():
    assert edges.end_window("run", run("up"), TOPS) == pytest.approx((190e-9, 200e-9))


@pytest.mark.parametrize("data", [run("low", vdd_top=False), run("noref", ref_up=False),
                                  run("late edge", last_edge_ns=130.0)])
def test_end_window_refuses_a_run_not_up_and_settled(data):
    with pytest.raises(ValueError):
        edges.end_window("run", data, TOPS)


def test_a_run_meant_to_end_up_that_ends_down_fails(tmp_path):
    build(tmp_path)
    t, vdd, vdrv, ref = shapes("vdd_slow_0")
    # the together run's file holding a run that ends with the supplies down
    columns = {"time": t, "vdd": 3.3 * vdd, "vdrv": 1.8 * vdd, "vref#branch": 100e-6 * ref,
               "vvdd#branch": -IDD * vdd, "vvdrv#branch": -IDRV * vdd}
    columns.update(nodes(t.size))
    write(os.path.join(tmp_path, "edges_together.data"), columns)
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_run_meant_to_end_down_that_ends_up_fails(tmp_path):
    build(tmp_path)
    t, vdd, vdrv, ref = shapes("vdd_slow_top")
    columns = {"time": t, "vdd": 3.3 * vdd, "vdrv": np.zeros_like(t), "vref#branch": 100e-6 * ref,
               "vvdd#branch": -IDD * vdd, "vvdrv#branch": np.zeros_like(t)}
    columns.update(nodes(t.size))
    write(os.path.join(tmp_path, "edges_vdd_slow_0.data"), columns)
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_slow_run_with_fast_edges_only_fails(tmp_path):
    build(tmp_path)
    t, vdd, vdrv, ref = shapes("together")
    zero = np.zeros_like(t)
    down = vdd - edge(t, 600e-9, 20e-9)
    columns = {"time": t, "vdd": 3.3 * down, "vdrv": zero, "vref#branch": 100e-6 * ref,
               "vvdd#branch": -IDD * down, "vvdrv#branch": zero}
    columns.update(nodes(t.size))
    write(os.path.join(tmp_path, "edges_vdd_slow_0.data"), columns)
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_slow_ramp_with_the_other_supply_moving_fails():
    t = np.linspace(0, 4200e-9, 4201)
    slow = edge(t, 1e-9, 2000e-9) - edge(t, 2100e-9, 2000e-9)
    other = 1.8 * edge(t, 1000e-9, 20e-9)
    with pytest.raises(ValueError):
        edges.slow_edges("run", t, 3.3 * slow, other, "vdd", TOPS)


def test_a_high_current_run_that_does_not_start_there_fails(tmp_path):
    build(tmp_path)
    t, vdd, vdrv, ref = shapes("high_current")
    columns = {"time": t, "vdd": 3.3 * vdd, "vdrv": 1.8 * vdrv, "vref#branch": 100e-6 * ref,
               "vvdd#branch": -IDD * vdd, "vvdrv#branch": -IDRV * vdrv}
    columns.update(nodes(t.size))
    write(os.path.join(tmp_path, "edges_high_current.data"), columns)
    with pytest.raises(ValueError):
        edges.judge(str(tmp_path), DEVICES)


def test_a_log_with_a_failed_operating_point_fails(tmp_path):
    path = os.path.join(tmp_path, "run.log")
    with open(path, "w") as handle:
        handle.write("Note: Starting true gmin stepping\nNote: Transient op started\n")
    with pytest.raises(ValueError):
        edges.converged(path)


def test_a_clean_log_passes_and_a_missing_one_fails(tmp_path):
    path = os.path.join(tmp_path, "run.log")
    with open(path, "w") as handle:
        handle.write("Operating point simulation skipped by 'uic',\nNo. of Data Rows : 3014\n")
    edges.converged(path)
    with pytest.raises(OSError):
        edges.converged(os.path.join(tmp_path, "gone.log"))
