"""driver_stress bench tests."""

import os
import re

import numpy as np
import pytest

from homstack import bench as helpers
from homstack import model, netlist
from script import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

stress = load("benches/driver_stress.py", "driver_stress_bench")


# the driver block of an extraction: fingers split, inner nets renamed, a well leaf and a
# block whose name begins as the driver's beside it
def devices():
    return netlist.mos_devices(os.path.join(CASES, "driver_stress_block.sp"))


def test_block_devices_follow_the_instance_path():
    found = devices()
    driver = stress.block_devices(found, "xdriver")
    assert [device[0] for device in driver] == ["xdriver.xm1_0", "xdriver.xm1_1", "xdriver.xm2"]
    assert driver[0][1:] == ("x", "g", "0", "0")
    compensator = stress.block_devices(found, "xcompensator")
    assert [device[0] for device in compensator] == ["xcompensator.xmc", "xcompensator.xf"]
    assert compensator[0][1:] == ("xcompensator.a_3_7#", "in", "xcompensator.a_3_7#", "0")


def test_block_devices_refuse_a_block_without_mos():
    with pytest.raises(ValueError, match="xdriver_wells"):
        stress.block_devices(devices(), "xdriver_wells")


def test_compression_step_is_the_first_at_or_past_3_db():
    pav = np.array([-25.0, -15.0, -5.0, 0.0, 5.0])
    # gain 20 dB, 0.5 dB of expansion, then 2, 3 and 5 dB under the first step's
    gain = np.array([20.0, 20.5, 18.0, 17.0, 15.0])
    gate = 10 ** ((pav + gain) / 20)
    step, lost = stress.compression_step(pav, gate)
    assert step == 3
    assert lost == pytest.approx([0.0, -0.5, 2.0, 3.0, 5.0])
    # expansion is no compression: measured from the lowest step, not the highest gain
    gain = np.array([20.0, 23.5, 20.5, 18.0, 16.0])
    step, _ = stress.compression_step(pav, 10 ** ((pav + gain) / 20))
    assert step == 4


def test_compression_step_fails_short_of_3_db():
    pav = np.array([-25.0, -15.0, -5.0])
    gate = 10 ** ((pav + np.array([20.0, 19.0, 17.2])) / 20)
    with pytest.raises(ValueError, match="short of 3 dB"):
        stress.compression_step(pav, gate)


@pytest.mark.parametrize("pav, gate", [
    ([-25.0, -15.0], [0.1, float("nan")]),
    ([-25.0, -15.0], [0.1, 0.0]),
    ([-25.0, -15.0, -5.0], [0.1, 0.3]),
    ([-15.0, -25.0], [0.1, 0.3]),
    ([-25.0], [0.1]),
])
def test_compression_step_refuses_a_garbled_sweep(pav, gate):
    with pytest.raises(ValueError):
        stress.compression_step(pav, gate)


def two_devices():
    return [("xdriver.xm1", "x", "g", "0", "0"), ("xdriver.xm2", "d", "vcas", "x", "x")]


def traces(t, m2_ds, m1_gs):
    """x at 0.5 V, vcas at 1.7 V; d sets xm2's drain-source, g xm1's gate-source."""
    return {"x": np.full(t.size, 0.5), "vcas": np.full(t.size, 1.7), "d": 0.5 + m2_ds, "g": m1_gs}


def test_step_stress_reads_each_step_and_its_device():
    t = np.linspace(0, 3e-9, 301)
    # step one: xm1's gate 1.2 V leads; step two: xm2's drain 1.9 V over x; step three past
    m2 = np.where(t <= 1e-9, 1.0, np.where(t <= 2e-9, 1.9, 2.5))
    m1 = np.where(t <= 1e-9, 1.2, 0.8)
    rows = stress.step_stress(t, traces(t, m2, m1), two_devices(), [1e-9, 2e-9])
    assert rows[0] == (pytest.approx(1.2), "xdriver.xm1", "gs")
    assert rows[1] == (pytest.approx(1.9), "xdriver.xm2", "ds")
    # the third step's 2.5 V lies past the last end and is not read
    assert max(row[0] for row in rows) == pytest.approx(1.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_step_in_either_order(order):
    rows = [(1.91, "xdriver.xm2", "ds"), (1.2, "xdriver.xm1", "gs"), (2.04, "xdriver.xm2", "dg")][::order]
    step, row = stress.worst(rows)
    assert row == (2.04, "xdriver.xm2", "dg")
    assert step == (2 if order == 1 else 0)


@pytest.mark.parametrize("order", [1, -1])
def test_step_stress_picks_the_worst_device_in_either_order(order):
    t = np.linspace(0, 1e-9, 101)
    rows = stress.step_stress(t, traces(t, np.full(t.size, 1.4), np.full(t.size, 1.6)),
                              two_devices()[::order], [1e-9])
    assert rows[0] == (pytest.approx(1.6), "xdriver.xm1", "gs")
    rows = stress.step_stress(t, traces(t, np.full(t.size, 1.7), np.full(t.size, 1.6)),
                              two_devices()[::order], [1e-9])
    assert rows[0] == (pytest.approx(1.7), "xdriver.xm2", "ds")


def test_step_stress_reads_a_negative_swing_as_large():
    t = np.linspace(0, 1e-9, 101)
    # the drain 1.6 V under ground for one point: 3.3 V under vcas
    m2 = np.full(t.size, 0.3)
    m2[40] = -2.1
    rows = stress.step_stress(t, traces(t, m2, np.full(t.size, 0.7)), two_devices(), [1e-9])
    assert rows[0] == (pytest.approx(3.3), "xdriver.xm2", "dg")


@pytest.mark.parametrize("ends", [[], [2e-9, 1e-9], [5e-9], [1e-9, 1e-9 + 1e-12]])
def test_step_stress_refuses_bad_step_ends(ends):
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        stress.step_stress(t, traces(t, np.ones(t.size), np.ones(t.size)), two_devices(), ends)


def test_step_stress_refuses_a_missing_node():
    t = np.linspace(0, 1e-9, 101)
    found = traces(t, np.ones(t.size), np.ones(t.size))
    del found["vcas"]
    with pytest.raises(KeyError):
        stress.step_stress(t, found, two_devices(), [1e-9])


def test_worst_refuses_no_steps():
    with pytest.raises(ValueError):
        stress.worst([])


def stepped_amplitudes(gain_db, compression, knee=0.0):
    """Drive in dBm and output amplitudes of a block whose gain falls linearly in dB from knee
    to compression dB down at +10 dBm."""
    pin = np.arange(-10.0, 11.0, 1.0)
    lost = np.interp(pin, [-10.0, knee, 10.0], [0.0, 0.0, compression])
    return pin, model.dbm_to_amplitude(pin + gain_db - lost)


def test_gate_margin_known_answer():
    # driver: 10 dB of gain, 1 dB lost at +2 dBm, so its output P1dB is 11 dBm at the gate;
    # stack: 14 dB, 1 dB lost at a 5 dBm drive, so it needs 5 dBm and gives 18 dBm
    pav, gate = stepped_amplitudes(10.0, 5.0)
    stack_pin, stack_out = stepped_amplitudes(14.0, 2.0)
    stack_in = model.dbm_to_amplitude(stack_pin)
    drive, driver_p1db, stack_p1db = helpers.gate_margin(pav, gate, stack_in, stack_out + 0j)
    assert (drive, driver_p1db, stack_p1db) == pytest.approx((5.0, 11.0, 18.0))
    assert driver_p1db - drive == pytest.approx(6.0)


def test_gate_margin_of_a_driver_that_compresses_first_is_negative():
    # the driver loses 1 dB at -5 dBm: 4 dBm at the gate, 1 dB short of the stack's 5 dBm
    pav, gate = stepped_amplitudes(10.0, 16.0, knee=-6.0)
    stack_pin, stack_out = stepped_amplitudes(14.0, 2.0)
    drive, driver_p1db, _ = helpers.gate_margin(pav, gate, model.dbm_to_amplitude(stack_pin), stack_out)
    assert driver_p1db - drive == pytest.approx(-1.0)


def test_gate_margin_fails_when_the_stack_never_compresses():
    pav, gate = stepped_amplitudes(10.0, 5.0)
    stack_pin, stack_out = stepped_amplitudes(14.0, 0.5)
    with pytest.raises(ValueError, match="not reached"):
        helpers.gate_margin(pav, gate, model.dbm_to_amplitude(stack_pin), stack_out)


def test_levels_rewrite_the_driver_deck():
    with open(os.path.join(ROOT, "benches/model_driver.sp")) as handle:
        deck = handle.read()
    text = helpers.step_levels(deck, stress.LEVELS, name="vpav")
    assert f"nstep={len(stress.LEVELS) + 2}" in text
    element = text[text.index("vpav "):text.index(")", text.index("vpav ")) + 1]
    assert element.startswith("vpav pav 0 dc -25.000 pwl(")
    values = [float(word) for word in re.findall(r"(?<=\s)-?\d+\.\d+", element)]
    assert values[:8] == [-25.0, -25.0, -25.0, -19.0, -19.0, -15.0, -15.0, -12.0]
    assert values[-1] == 14.0
    assert "{31*tstep+tedge} 14.000 {32*tstep} 14.000)" in element
    # the deck's own node list stays
    assert "bsig src 0 v = 2*sqrt(2*50*1e-3*pwr(10, v(pav)/10))" in text


def test_saved_nodes_reach_the_driver_deck():
    with open(os.path.join(ROOT, "benches/model_driver.sp")) as handle:
        deck = handle.read()
    text = helpers.save_nodes(deck, "model_driver.data", ["x", "xcompensator.tap", "d"])
    save = [line for line in text.splitlines() if line.startswith("save ")]
    assert save == ["save pav src g d vcas in n1 vbs vbd vg2 vg3 vg4 x xcompensator.tap"]
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata model_driver.data")]
    assert wrdata[0].endswith("v(vg4) v(x) v(xcompensator.tap)")
