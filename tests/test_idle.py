"""Idle post and well junction tests."""

import numpy as np
import pytest

from script import load

idle = load("benches/idle.py", "idle_post")
junctions = load("design/junctions.py", "junctions")

def power_up(stop_ns=126.0, down_ns=None):
    # supplies up 0-20 ns and held to stop_ns, or down over 20 ns from down_ns
    t = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 20) + 1)
    shape = np.clip(t / 20e-9, 0, 1)
    if down_ns is not None:
        shape = shape * np.clip((down_ns * 1e-9 + 20e-9 - t) / 20e-9, 0, 1)
    return {"time": t, "vdd": 3.3 * shape, "vdrv": 1.8 * shape}


def test_complete_transient_passes_a_whole_run():
    idle.complete_transient("run", power_up(), 126e-9)


@pytest.mark.parametrize("data", [power_up(stop_ns=100.0), power_up(down_ns=100.0),
                                  {"time": np.linspace(0, 126e-9, 11), "vdd": np.zeros(11), "vdrv": np.zeros(11)}])
def test_complete_transient_refuses_a_stopped_fallen_or_dead_run(data):
    with pytest.raises(ValueError):
        idle.complete_transient("run", data, 126e-9)


def test_window_is_the_last_ten_nanoseconds_at_the_top():
    data = power_up()
    assert idle.window(data["time"], data["vdd"]) == pytest.approx((116e-9, 126e-9))


def test_window_refuses_a_run_too_short_to_settle():
    data = power_up(stop_ns=80.0)
    with pytest.raises(ValueError):
        idle.window(data["time"], data["vdd"])


def test_supply_power_counts_both_supplies_with_their_signs():
    # source currents flow out of the positive node: -V * I is the power delivered
    data = {"vdd": np.array([3.3]), "vdrv": np.array([1.8]),
            "vvdd#branch": np.array([-0.02]), "vvdrv#branch": np.array([-0.005])}
    assert idle.supply_power(data)[0] == pytest.approx(0.066 + 0.009)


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
