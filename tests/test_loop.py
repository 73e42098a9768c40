"""Loop gain and margin tests."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from homstack import loop
from script import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F = np.logspace(3, np.log10(50e9), 386)


def poles(f, t0, *corners):
    s = 1j * f
    t = np.full(f.shape, t0, dtype=complex)
    for corner in corners:
        t /= 1 + s / corner
    return t


def two_pole_margin(t0, p1, p2):
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = t0^2 in x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    return crossing, 180 - phase


def readings(y11, y12, y21, y22):
    """What the probe reads of a two-port (currents into it at x and y, Y11..Y22): V(x) and the
    current from x to y, in the voltage run and in the current run."""
    total = y11 + y12 + y21 + y22
    return (y12 + y22) / total, (y12 * y21 - y11 * y22) / total, 1 / total, (y21 + y22) / total


def unilateral(f):
    s = 2j * np.pi * f
    output = 1 / 20e3 + s * 0.5e-12
    gate = s * 0.3e-12 + 1e-9
    gm = 12e-3 / (1 + s / (2 * np.pi * 3e9))
    return output, gm, gate


def test_two_pole_loop_margin_and_crossing():
    t = poles(F, 300.0, 1e6, 400e6)
    crossing, margin = two_pole_margin(300.0, 1e6, 400e6)
    figures = loop.summary(F, t)
    assert len(figures["unity"]) == 1
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert 55 < margin < 65
    assert figures["ugf"] == pytest.approx(crossing, rel=2e-3)
    assert figures["t0_db"] == pytest.approx(20 * np.log10(300.0), abs=0.01)
    assert figures["t0_phase_deg"] == pytest.approx(0.0, abs=0.1)
    # two poles never reach 180 degrees: no gain margin
    assert figures["gain"] == [] and figures["gm_db"] is None


def test_three_pole_loop_is_unstable_with_a_negative_margin():
    t = poles(F, 100.0, 1e6, 1e6, 1e6)
    x = np.sqrt(100.0 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(x))
    assert margin == pytest.approx(-52.7, abs=0.1)
    unity, gain = loop.margins(F, t)
    assert [crossing["pm_deg"] for crossing in unity] == pytest.approx([margin], abs=0.05)
    assert unity[0]["f"] == pytest.approx(x * 1e6, rel=2e-3)
    # the phase passes -180 degrees at sqrt(3) MHz with |T| = 100/8, below the unity crossing
    assert len(gain) == 1
    assert gain[0]["f"] == pytest.approx(np.sqrt(3) * 1e6, rel=2e-3)
    assert gain[0]["gm_db"] == pytest.approx(-20 * np.log10(12.5), abs=0.02)
    assert loop.summary(F, t)["gm_db"] is None


def test_three_pole_loop_gain_margin_above_its_crossing():
    t = poles(F, 4.0, 1e6, 1e6, 1e6)
    figures = loop.summary(F, t)
    assert figures["gm_db"] == pytest.approx(20 * np.log10(8 / 4.0), abs=0.02)
    assert figures["gm_f"] == pytest.approx(np.sqrt(3) * 1e6, rel=2e-3)
    assert figures["pm_deg"] > 0


def crossings(first, second):
    """|T| falls through 1 at 10^5.5 Hz, rises through it at 10^6.5 and falls again at 10^7.5;
    the phase there gives margins first, 80 and second degrees."""
    f = np.logspace(5, 8.25, 326)
    decades = np.log10(f / 1e6)
    magnitude_db = 20 * np.cos(np.pi * (decades + 1))
    phase = np.interp(decades, [-1, -0.5, 0.5, 1.5, 2.25], [-90, first - 180, -100, second - 180, -200])
    return f, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 30.0), (30.0, 70.0)])
def test_the_worst_of_several_crossings_is_taken(first, second):
    f, t = crossings(first, second)
    unity, _ = loop.margins(f, t)
    assert [crossing["f"] for crossing in unity] == pytest.approx([10 ** 5.5, 10 ** 6.5, 10 ** 7.5], rel=0.01)
    assert [crossing["pm_deg"] for crossing in unity] == pytest.approx([first, 80.0, second], abs=0.5)
    figures = loop.summary(f, t)
    assert figures["pm_deg"] == pytest.approx(30.0, abs=0.5)
    worst = 10 ** 5.5 if first < second else 10 ** 7.5
    assert figures["ugf"] == pytest.approx(worst, rel=0.01)


def test_tian_gives_the_loop_gain_of_a_unilateral_loop():
    output, gm, gate = unilateral(F)
    t = loop.tian(*readings(output, gm, 0, gate))
    np.testing.assert_allclose(t, gm / (gate + output), rtol=1e-9)
    assert t[0].real == pytest.approx(12e-3 * 20e3, rel=1e-4)


def test_tian_catches_swapped_runs_and_signs():
    output, gm, gate = unilateral(F)
    v1, i1, v2, i2 = readings(output, gm, 0, gate)
    right = gm / (gate + output)
    for wrong in ((v2, i2, v1, i1), (v1, -i1, v2, -i2), (v1 - 1, i1, v2, i2), (v1, i2, v2, i1)):
        assert np.max(np.abs(loop.tian(*wrong) / right - 1)) > 0.5


def test_tian_reads_a_bilateral_loop_and_a_grounded_load_on_either_side():
    output, gm, gate = unilateral(F)
    bridge = 2j * np.pi * F * 20e-15
    t = loop.tian(*readings(output + bridge, gm - bridge, -bridge, gate + bridge))
    np.testing.assert_allclose(t, (gm - 2 * bridge) / (output + gate + 2 * bridge), rtol=1e-9)
    # a wiring capacitance to ground gives the same T on the net's side as on the pin's
    wiring = 2j * np.pi * F * 50e-15
    np.testing.assert_allclose(loop.tian(*readings(output + wiring, gm, 0, gate)),
                               loop.tian(*readings(output, gm, 0, gate + wiring)), rtol=1e-9)


def test_tian_refuses_bad_readings():
    output, gm, gate = unilateral(F)
    v1, i1, v2, i2 = readings(output, gm, 0, gate)
    broken = v1.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        loop.tian(broken, i1, v2, i2)
    with pytest.raises(ValueError):
        loop.tian(v1[:-1], i1, v2, i2)
    with pytest.raises(ValueError):
        loop.tian([], [], [], [])


def test_margins_refuse_bad_input():
    t = poles(F, 300.0, 1e6, 400e6)
    with pytest.raises(ValueError):
        loop.margins(F[:-1], t)
    broken = t.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        loop.margins(F, broken)
    with pytest.raises(ValueError):
        loop.margins(F[::-1], t)
    # a crossing past the sweep's top
    with pytest.raises(ValueError):
        loop.margins(F[:200], t[:200])


def test_a_loop_that_never_reaches_one_has_no_margin():
    t = poles(F, 0.01, 1e6) * (1 + 1j * F / 1e5) / (1 + 1j * F / 1e9)
    figures = loop.summary(F, t)
    assert figures["unity"] == [] and figures["pm_deg"] is None and figures["ugf"] is None
    assert figures["peak_db"] == pytest.approx(20 * np.log10(np.max(np.abs(t))))
    assert figures["peak_db"] < 0


def write_ac(path, f, columns):
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in columns) + "\n")
        for index, value in enumerate(f):
            parts = [f"{value:.10e}"]
            for data in columns.values():
                parts += [f"{data[index].real:.10e}", f"{data[index].imag:.10e}"]
            handle.write(" ".join(parts) + "\n")


def test_loop_gain_reads_both_runs(tmp_path):
    output, gm, gate = unilateral(F)
    v1, i1, v2, i2 = readings(output, gm, 0, gate)
    pin, current = "v(xa.loop_probe_gate)", "i(v.xa.vloop_probe)"
    # the files hold the pin's voltage, one below the cut net's in the voltage run
    write_ac(tmp_path / "v.data", F, {pin: v1 - 1, current: i1})
    write_ac(tmp_path / "c.data", F, {pin: v2, current: i2})
    f, t = loop.loop_gain(str(tmp_path / "v.data"), str(tmp_path / "c.data"), "xa")
    np.testing.assert_allclose(f, F, rtol=1e-9)
    np.testing.assert_allclose(t, gm / (gate + output), rtol=1e-7)
    with pytest.raises(KeyError):
        loop.loop_gain(str(tmp_path / "v.data"), str(tmp_path / "c.data"), "xb")
    with pytest.raises(FileNotFoundError):
        loop.loop_gain(str(tmp_path / "none.data"), str(tmp_path / "c.data"), "xa")
    write_ac(tmp_path / "short.data", F[:-1], {pin: v2[:-1], current: i2[:-1]})
    with pytest.raises(ValueError):
        loop.loop_gain(str(tmp_path / "v.data"), str(tmp_path / "short.data"), "xa")
    lines = (tmp_path / "c.data").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "c.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop.loop_gain(str(tmp_path / "v.data"), str(tmp_path / "c.data"), "xa")
    (tmp_path / "c.data").write_text("frequency " + pin + "\n1e3 1 0\n")
    with pytest.raises(ValueError):
        loop.loop_gain(str(tmp_path / "v.data"), str(tmp_path / "c.data"), "xa")


BIAS = """* bias
.subckt bias vbs vg2 vdrv gnd
xnr nr vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18
+ ad=10.4 as=11.6 pd=36 ps=40
xnc t vg2 nr nr sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40
xnf vdrv t vbs vbs sky130_fd_pr__nfet_01v8_lvt l=0.15 w=480 nf=96 ad=70 as=75 pd=280 ps=300
xcc t vbs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
.subckt other vbs nr
xnr nr vbs 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends other
"""


def test_cut_gate_probes_the_device_found_by_its_nets():
    copy, device = loop.cut_gate(BIAS, "bias", gate="vbs", drain="nr")
    assert device == "xnr"
    lines = copy.splitlines()
    assert "xnr nr loop_probe_gate gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40" in lines
    assert "vloop_probe vbs loop_probe_gate dc 0 ac 1" in lines
    assert "iloop_probe 0 vbs dc 0 ac 0" in lines
    # the other devices on vbs, and the other subcircuit's xnr, keep their nets
    assert "xnf vdrv t vbs vbs sky130_fd_pr__nfet_01v8_lvt l=0.15 w=480 nf=96 ad=70 as=75 pd=280 ps=300" in lines
    assert "xcc t vbs sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines
    assert "xnr nr vbs 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1" in lines
    assert lines.index("vloop_probe vbs loop_probe_gate dc 0 ac 1") < lines.index(".ends bias")
    copy, device = loop.cut_gate(BIAS, "bias", gate="t", source="vbs")
    assert device == "xnf" and "xnf vdrv loop_probe_gate vbs vbs" in copy


def test_cut_gate_finds_a_device_on_a_port_of_the_subcircuit():
    # nr a port, as the bias has it once its well junctions stand in a leaf beside it
    ported = BIAS.replace(".subckt bias vbs vg2 vdrv gnd", ".subckt bias vbs vg2 vdrv nr gnd")
    copy, device = loop.cut_gate(ported, "bias", gate="vbs", drain="nr")
    assert device == "xnr"
    lines = copy.splitlines()
    assert ".subckt bias vbs vg2 vdrv nr gnd" in lines
    assert "xnr nr loop_probe_gate gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40" in lines
    copy, device = loop.cut_gate(ported, "bias", gate="vg2", drain="t", source="nr")
    assert device == "xnc" and "xnc t loop_probe_gate nr nr" in copy


def test_the_loop_bench_cuts_find_their_devices_in_the_bias():
    # each cut of benches/loop.py on circuits/bias.sp as it stands: one device each, by its nets
    bench = load("benches/loop.py", "loop_bench")
    with open(os.path.join(ROOT, "circuits", "bias.sp")) as handle:
        text = handle.read()
    found = {name: loop.cut_gate(text, bench.SUBCIRCUIT, **nets)[1] for name, _, nets in bench.PROBES}
    assert found == {"main": "xnr", "local": "xnf", "stack": "xnc"}


def test_the_toy_deck_is_probed_as_cut_gate_probes():
    copy, _ = loop.cut_gate(".subckt toy\nxd d x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends toy\n", "toy", gate="x")
    probe = [line for line in copy.splitlines() if line.startswith(("vloop_probe", "iloop_probe"))]
    with open(os.path.join(CASES, "loop_toy.sp")) as handle:
        toy = handle.read().splitlines()
    assert all(line in toy for line in probe) and len(probe) == 2


# a second finger group of the reference device, as a split extraction might write it
SPLIT = BIAS.replace("xcc t vbs", "xnr2 nr vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=8\nxcc t vbs")


@pytest.mark.parametrize("netlist, nets, words", [
    (SPLIT, {"gate": "vbs", "drain": "nr"}, ["2 MOS", "drain nr, gate vbs", "xnr, xnr2"]),
    (BIAS, {"gate": "vbs", "drain": "t"}, ["no MOS", "drain t, gate vbs"]),
])
def test_cut_gate_names_the_nets_when_it_cannot_choose(netlist, nets, words):
    with pytest.raises(ValueError) as error:
        loop.cut_gate(netlist, "bias", **nets)
    for word in words:
        assert word in str(error.value)


def test_cut_gate_refuses_a_missing_subcircuit():
    with pytest.raises(ValueError):
        loop.cut_gate(BIAS, "stack", gate="vbs")
    with pytest.raises(ValueError):
        loop.cut_gate(BIAS.replace(".ends bias", ""), "bias", gate="vbs", drain="nr")


def test_a_probed_toy_loop_in_ngspice(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_toy.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "loop_toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    f, t = loop.loop_gain(str(tmp_path / "loop_voltage.data"), str(tmp_path / "loop_current.data"), "xloop")
    s = 2j * np.pi * f
    gm1, ra, ca, gm2, rx, cx, ci, cf = 10e-3, 10e3, 1e-12, 1e-3, 10e3, 0.2e-12, 0.1e-12, 10e-15
    expected = (gm1 * gm2 / (1 / ra + s * ca) - 2 * s * cf) / (1 / rx + s * cx + s * ci + 2 * s * cf)
    np.testing.assert_allclose(t, expected, rtol=1e-6)
    assert t[0].real == pytest.approx(1000.0, rel=1e-3)


def second_order(t, t_edge, delta, zeta, natural):
    """A two-pole closed loop's step response from t_edge."""
    x = np.clip(t - t_edge, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * natural * x) * np.sin(damped * x + phase) / np.sqrt(1 - zeta ** 2)
    return 0.77 + delta * np.where(t >= t_edge, response, 0.0)


@pytest.mark.parametrize("delta", [8e-3, -8e-3])
def test_step_response_of_a_two_pole_loop(delta):
    t = np.arange(0, 200e-9, 5e-12)
    zeta, natural = 0.55, 2 * np.pi * 0.5e9
    v = second_order(t, 20e-9, delta, zeta, natural)
    step = loop.step_response(t, v, 20e-9, 199e-9, 10e-9)
    assert step["delta"] == pytest.approx(delta, rel=1e-6)
    assert step["start"] == pytest.approx(0.77) and step["final"] == pytest.approx(0.77 + delta)
    overshoot = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert step["overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    # the 2% band: the last excursion past it, read from the same trace
    outside = np.nonzero(np.abs(v - (0.77 + delta)) > 0.02 * abs(delta))[0]
    assert step["settle"] == pytest.approx(t[outside[-1] + 1] - 20e-9, abs=1e-12)
    assert 1e-9 < step["settle"] < 5e-9


def test_step_response_of_a_slow_edge_has_no_overshoot():
    t = np.arange(0, 100e-9, 10e-12)
    v = 0.5 + 0.01 * np.clip((t - 20e-9) / 2e-9, 0, 1)
    step = loop.step_response(t, v, 20e-9, 99e-9, 10e-9)
    assert step["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert step["settle"] == pytest.approx(0.98 * 2e-9, abs=20e-12)


def test_step_response_refuses_bad_traces():
    t = np.arange(0, 100e-9, 10e-12)
    v = second_order(t, 20e-9, 8e-3, 0.55, 2 * np.pi * 0.5e9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        loop.step_response(t, broken, 20e-9, 99e-9, 10e-9)
    with pytest.raises(ValueError):
        loop.step_response(t[:-1], v, 20e-9, 99e-9, 10e-9)
    with pytest.raises(ValueError):
        loop.step_response(t, v, 5e-9, 100e-9, 10e-9)
    with pytest.raises(ValueError):
        loop.step_response(t, np.full(t.shape, 0.77), 20e-9, 99e-9, 10e-9)
    # still ringing at the window's end
    ringing = second_order(t, 20e-9, 8e-3, 0.01, 2 * np.pi * 0.5e9)
    with pytest.raises(ValueError):
        loop.step_response(t, ringing, 20e-9, 99e-9, 1e-9)


def test_add_to_subckt_puts_lines_before_its_end():
    copy = loop.add_to_subckt(BIAS, "bias", ["ikick 0 t dc 0"])
    lines = copy.splitlines()
    assert lines.index("ikick 0 t dc 0") == lines.index(".ends bias") - 1
    assert lines.count("ikick 0 t dc 0") == 1
    with pytest.raises(ValueError):
        loop.add_to_subckt(BIAS, "driver", ["ikick 0 t dc 0"])
