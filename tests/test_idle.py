"""Idle post and well junction tests."""

import numpy as np
import pytest

from script import load

idle = load("benches/idle.py", "idle_post")
junctions = load("design/junctions.py", "junctions")

DEVICES = [("m1", "a", "b", "0", "0"), ("m2", "b", "c", "a", "a")]


def ramp(stop_ns=60.0, down_ns=30.0):
    # supplies up 0-10 ns, down from down_ns over 10 ns, run stopped at stop_ns
    t = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 10) + 1)
    shape = np.clip(t / 10e-9, 0, 1) * np.clip((down_ns * 1e-9 + 10e-9 - t) / 10e-9, 0, 1)
    return {"time": t, "vdd": 3.3 * shape, "vdrv": 1.8 * shape}


@pytest.mark.parametrize("first, second", [(1.2, 0.4), (0.4, 1.2)])
def test_worst_pair_found_in_either_device(first, second):
    scale = np.linspace(0, 1, 11)
    traces = {"a": np.zeros(11), "b": np.zeros(11), "c": np.zeros(11)}
    traces["a"][3] = first
    traces["c"][7] = second
    value, device, pair, at = idle.worst_pair(traces, DEVICES, scale)
    assert value == pytest.approx(max(first, second))
    assert device == ("m1" if first > second else "m2")
    assert at == pytest.approx(0.3 if first > second else 0.7)
    assert pair == "dg"


def test_complete_transient_passes_a_whole_run():
    idle.complete_transient("run", ramp())


@pytest.mark.parametrize("stop_ns", [35.0, 45.0, 55.0])
def test_complete_transient_refuses_a_stopped_run(stop_ns):
    with pytest.raises(ValueError):
        idle.complete_transient("run", ramp(stop_ns=stop_ns))


def sweep(points=67, held=0.0):
    vdd = np.linspace(0, 3.3, 67)[:points]
    return {"vdd": vdd, "vdrv": np.full(points, held)}


def test_complete_sweep_passes_a_whole_sweep():
    idle.complete_sweep("sweep", sweep(), "vdd", "vdrv", "zero", {"vdd": 3.3, "vdrv": 1.8})
    idle.complete_sweep("sweep", sweep(held=1.8), "vdd", "vdrv", "top", {"vdd": 3.3, "vdrv": 1.8})


@pytest.mark.parametrize("data, level", [(sweep(points=40), "zero"), (sweep(held=1.8), "zero"),
                                         (sweep(), "top")])
def test_complete_sweep_refuses_a_short_or_wrong_sweep(data, level):
    with pytest.raises(ValueError):
        idle.complete_sweep("sweep", data, "vdd", "vdrv", level, {"vdd": 3.3, "vdrv": 1.8})


JUNCTION = """.subckt junction_x a c area=1 perim=1
Dkit a c junction_x_diode area = {area} pj = {perim}
.model junction_x_diode d
+ level = 3
+ cj = 1e-3
+ mj = 0.34
+ pb = 0.59
+ cjsw = 4e-10
+ mjsw = 0.23
+ php = 0.53
+ tpb = 0.0025
+ tphp = 0.0017
+ js = 1.5e-17
+ jsw = 7e-18
+ ik = 2e3
+ ikr = 0
+ bv = 16
+ ibv = 0.001
.ends junction_x
"""


def test_sidewall_apart_moves_the_sidewall_charge_only():
    text = junctions.sidewall_apart(JUNCTION, "junction_x")
    bottom, side = text.split(".model junction_x_sidewall d")
    assert "+ cjsw = 0\n" in bottom and "+ cj = 1e-3\n" in bottom and "+ js = 1.5e-17\n" in bottom
    for line in ("+ cj = 0\n", "+ mj = 0.23\n", "+ pb = 0.53\n", "+ tpb = 0.0017\n", "+ cjsw = 4e-10\n",
                 "+ js = 0\n", "+ jsw = 0\n"):
        assert line in side
    assert "ik =" not in side and "bv =" not in side
    assert "Dsw_kit a c junction_x_sidewall area = {area} pj = {perim}" in text


def test_sidewall_apart_refuses_a_model_without_its_lines():
    with pytest.raises(ValueError):
        junctions.sidewall_apart(JUNCTION.replace("+ php = 0.53\n", ""), "junction_x")
