"""Measurement tests."""

import cmath
import math

import numpy as np
import pytest

from homstack import measure

F0 = 3.5e9


def uneven_cosine(amplitude, phase, periods=20):
    # jitter the time points as ngspice would
    rng = np.random.default_rng(1)
    step = 1 / F0 / 200
    t = np.cumsum(step * rng.uniform(0.3, 1.7, int(periods * 200)))
    t = np.concatenate(([0.0], t))
    return t, amplitude * np.cos(2 * np.pi * F0 * t + phase)


def test_phasor_amplitude_and_phase():
    t, v = uneven_cosine(0.7, 0.6)
    value = measure.phasor(t, v, F0, t[-1] * 0.95, 10)
    assert abs(abs(value) - 0.7) < 1e-3
    assert abs(cmath.phase(value) - 0.6) < 1e-2


def test_phasor_sine_lags_quarter_period():
    t = np.linspace(0, 10 / F0, 5001)
    value = measure.phasor(t, np.sin(2 * np.pi * F0 * t), F0, t[-1], 5)
    assert abs(cmath.phase(value) + math.pi / 2) < 1e-3


@pytest.mark.parametrize("t_end, periods", [(2e-9, 10), (10e-9, 2)])
def test_phasor_window_outside_raises(t_end, periods):
    t, v = uneven_cosine(0.7, 0.0)
    with pytest.raises(ValueError):
        measure.phasor(t, v, F0, t_end, periods)


@pytest.mark.parametrize("t, v", [([], []), ([0, 1], [0]), ([0, 1, 2], [0, np.nan, 0])])
def test_phasor_bad_arrays_raise(t, v):
    with pytest.raises(ValueError):
        measure.phasor(t, v, 1.0, 1.0, 1)


def test_power_dbm():
    # 10 dBm in 50 ohm is 1 V peak
    assert abs(measure.power_dbm(1.0) - 10.0) < 1e-9
    assert abs(measure.power_dbm(math.sqrt(2)) - 13.0103) < 1e-3


def test_p1db_plain_compression():
    pin = np.arange(-10.0, 11.0, 1.0)
    gain = 20.0 - np.clip(pin - 0.0, 0, None) * 0.5
    pin_at, pout_at = measure.p1db(pin, pin + gain)
    assert abs(pin_at - 2.0) < 1e-9
    assert abs(pout_at - 21.0) < 1e-9


def test_p1db_after_expansion():
    pin = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    gain = np.array([20.0, 20.5, 20.0, 19.5, 18.0])
    pin_at, pout_at = measure.p1db(pin, pin + gain)
    # 19.0 lies between 19.5 at 5 dBm and 18.0 at 10 dBm
    assert abs(pin_at - (5.0 + 5.0 / 3.0)) < 1e-9
    assert abs(pout_at - (pin_at + 19.0)) < 1e-9


@pytest.mark.parametrize("pin, pout", [
    ([0.0, 1.0, 2.0], [20.0, 21.0, 22.0]),
    ([1.0, 0.0, 2.0], [20.0, 19.0, 18.0]),
    ([0.0], [20.0]),
    ([0.0, 1.0, 2.0], [20.0, np.nan, 18.0]),
])
def test_p1db_bad_inputs_raise(pin, pout):
    with pytest.raises(ValueError):
        measure.p1db(pin, pout)


def test_pae():
    assert abs(measure.pae_pct(0.1, 0.01, 0.3) - 30.0) < 1e-9
    with pytest.raises(ValueError):
        measure.pae_pct(0.1, 0.01, 0.0)


def test_interp_at_and_ampm():
    assert measure.interp_at([0, 2], [1, 5], 1.5) == 4.0
    with pytest.raises(ValueError):
        measure.interp_at([0, 2], [1, 5], 3.0)
    # phase wraps from 179 to -179 while it really moves +2 degrees a step
    phase = [175.0, 177.0, 179.0, -179.0, -177.0]
    assert abs(measure.ampm_deg(phase, [0, 1, 2, 3, 4], 3.5) - 7.0) < 1e-9


@pytest.mark.parametrize("phase", [[10.0, 0.0, -10.0, -20.0], [10.0, 20.0, 30.0, 40.0]])
def test_ampm_is_a_magnitude(phase):
    assert measure.ampm_deg(phase, [0, 1, 2, 3], 3.0) == pytest.approx(30.0)
    assert measure.ampm_deg(phase, [0, 1, 2, 3], 1.5) == pytest.approx(15.0)


def test_ampm_wraps_the_change():
    # 300 degrees of change is 60 degrees the other way
    assert measure.ampm_deg([0.0, 100.0, 200.0, 300.0], [0, 1, 2, 3], 3.0) == pytest.approx(60.0)


def test_ampm_garbled_raises():
    with pytest.raises(ValueError):
        measure.ampm_deg([0.0, np.nan], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.ampm_deg([0.0, 5.0], [0, 1], 2.0)


def test_ampm_excursion_known_answer():
    # rises 9 degrees by the third step and comes back to 3 by P1dB at 3.5
    phase = [-90.0, -85.0, -81.0, -84.0, -88.0]
    assert measure.ampm_excursion_deg(phase, [0, 1, 2, 3, 4], 3.5) == pytest.approx(9.0)
    # ampm_deg reads only P1dB, where the phase is 4 degrees off
    assert measure.ampm_deg(phase, [0, 1, 2, 3, 4], 3.5) == pytest.approx(4.0)


def test_ampm_excursion_stops_at_pin_at():
    # the step past P1dB is not counted; P1dB itself is, between its steps
    phase = [0.0, 2.0, 4.0, 30.0]
    assert measure.ampm_excursion_deg(phase, [0, 1, 2, 3], 2.5) == pytest.approx(17.0)
    assert measure.ampm_excursion_deg(phase, [0, 1, 2, 3], 2.0) == pytest.approx(4.0)


@pytest.mark.parametrize("phase", [[10.0, 16.0, 7.0, 10.0], [10.0, 7.0, 4.0, 10.0],
                                   [10.0, 13.0, 4.0, 10.0], [10.0, 4.0, 13.0, 10.0]])
def test_ampm_excursion_either_sign_either_order(phase):
    # 6 degrees from the first step, up or down, before or after a change of 3
    assert measure.ampm_excursion_deg(phase, [0, 1, 2, 3], 3.0) == pytest.approx(6.0)


def test_ampm_excursion_wraps():
    # 178 to -176 is 6 degrees up, not 354 down
    phase = [178.0, -179.0, -176.0, 179.0]
    assert measure.ampm_excursion_deg(phase, [0, 1, 2, 3], 3.0) == pytest.approx(6.0)


@pytest.mark.parametrize("phase, pin, pin_at", [
    ([0.0, np.nan, 3.0], [0, 1, 2], 1.5),
    ([0.0, 1.0], [0, 1, 2], 1.5),
    ([0.0, 1.0, 2.0], [0, 1, 2], 2.5),
    ([0.0], [0], 0.0),
    ([], [], 0.0),
])
def test_ampm_excursion_garbled_raises(phase, pin, pin_at):
    with pytest.raises(ValueError):
        measure.ampm_excursion_deg(phase, pin, pin_at)


@pytest.mark.parametrize("model, transistors", [(13.2, 15.0), (15.0, 13.2)])
def test_p1db_error_both_signs(model, transistors):
    assert measure.p1db_error_db(model, transistors) == pytest.approx(1.8)


def test_p1db_error_missing_raises():
    with pytest.raises(ValueError):
        measure.p1db_error_db(float("nan"), 15.0)


@pytest.mark.parametrize("earlier, later", [(1.0, 1.01), (1.01, 1.0)])
def test_drift_db(earlier, later):
    assert measure.drift_db(earlier, later) == pytest.approx(20 * math.log10(1.01))
    with pytest.raises(ValueError):
        measure.drift_db(0.0, later)


DEVICES = [("m1", "d1", "g1", "0", "0"), ("m2", "d2", "g2", "s2", "gnd")]


def traces():
    ramp = np.linspace(0, 1, 5)
    return {"d1": 2.0 * ramp, "g1": 1.0 * ramp, "d2": 3.5 * ramp, "g2": -0.2 * ramp, "s2": 0.5 * ramp}


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[::-1]])
def test_vmax_picks_worst(devices):
    value, device, pair = measure.vmax(traces(), devices)
    assert (value, device, pair) == (pytest.approx(3.7), "m2", "dg")


def test_vmax_missing_node_raises():
    with pytest.raises(KeyError):
        measure.vmax(traces(), [("m3", "d3", "g1", "0", "0")])


def write_s2p(path, rows):
    lines = ["# Hz S RI R 50"]
    for f, s11, s21, s12, s22 in rows:
        parts = [f"{f:.6g}"] + [f"{x.real:.9g} {x.imag:.9g}" for x in (s11, s21, s12, s22)]
        lines.append(" ".join(parts))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sparam_attenuator(tmp_path):
    rows = [(f, 0.0, 0.5, 0.5, 0.0) for f in np.linspace(1e9, 6e9, 11)]
    path = write_s2p(tmp_path / "pad.s2p", rows)
    figures = measure.sparam_figures(path)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.5))
    assert figures["k_min"] == pytest.approx(2.125)
    assert figures["delta_max"] == pytest.approx(0.25)


def test_sparam_band_edges_inclusive(tmp_path):
    rows = [(3.0e9, 0.9, 2, 0.01, 0.1), (3.3e9, 0.3, 2, 0.01, 0.1),
            (3.5e9, 0.1, 2, 0.01, 0.1), (3.8e9, 0.2, 2, 0.01, 0.1), (4.0e9, 0.8, 2, 0.01, 0.1)]
    path = write_s2p(tmp_path / "amp.s2p", rows)
    figures = measure.sparam_figures(path)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3))
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2))


def test_sparam_missing_or_out_of_band(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.sparam_figures(tmp_path / "none.s2p")
    rows = [(f, 0.0, 0.5, 0.5, 0.0) for f in (1e9, 2e9, 3e9)]
    path = write_s2p(tmp_path / "low.s2p", rows)
    with pytest.raises(ValueError):
        measure.sparam_figures(path, f0=2e9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time  v(out)  V(in)\n 0.0 1.0 2.0\n 1e-12 1.5 -2.0\n")
    data = measure.read_wrdata(path, ["time", "v(in)", "V(OUT)"])
    assert list(data["v(in)"]) == [2.0, -2.0]
    assert list(data["V(OUT)"]) == [1.0, 1.5]
    with pytest.raises(KeyError):
        measure.read_wrdata(path, ["v(gate)"])
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.data", ["time"])
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-12 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["time"])


def test_sparam_garbled_raises(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0 0 zero 0 0.5 0 0 0\n")
    with pytest.raises(ValueError):
        measure.sparam_figures(path)


def record(envelope, level=0.01, freq=2.5e9, stop=10e-9):
    t = np.linspace(0.0, stop, 20001)
    # a slow settling ramp that the residual must ignore
    ramp = 0.3 + 0.02 * (t / stop) - 0.01 * (t / stop) ** 2
    return t, ramp + level * envelope(t) * np.sin(2 * np.pi * freq * t)


def test_residual_known_tone():
    # 10 mV peak is 1 uW in 50 ohm: -30 dBm
    t, v = record(lambda t: np.ones_like(t))
    assert measure.residual_dbm(t, v, 0.0, 10e-9) == pytest.approx(-30.0, abs=0.1)
    t, v = record(lambda t: np.ones_like(t), level=0.02)
    assert measure.residual_dbm(t, v, 0.0, 10e-9) == pytest.approx(-30.0 + 6.02, abs=0.1)


def test_quiet_decaying_and_growing():
    t, v = record(lambda t: np.exp(-t / 1e-9), level=1e-3)
    level, ok = measure.quiet(t, v, 0.0, 10e-9)
    assert ok and level < -50
    t, v = record(lambda t: np.exp((t - 10e-9) / 2e-9), level=1e-4)
    level, ok = measure.quiet(t, v, 0.0, 10e-9)
    assert level < -50 and not ok
    t, v = record(lambda t: np.ones_like(t))
    assert measure.quiet(t, v, 0.0, 10e-9) == (pytest.approx(-30.0, abs=0.2), False)


def test_quiet_missing_or_garbled_raises():
    with pytest.raises(ValueError):
        measure.quiet([], [], 0.0, 1e-9)
    t, v = record(lambda t: np.ones_like(t))
    with pytest.raises(ValueError):
        measure.quiet(t, v, 5e-9, 20e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.quiet(t, v, 0.0, 10e-9)


def stepped(levels, periods=40, points=100):
    # plateaus of available power, each a whole number of periods, with a 5 ps edge
    t, pav = [], []
    for index, level in enumerate(levels):
        start = index * periods / F0
        grid = start + np.arange(periods * points + 1) / (F0 * points)
        # each level starts 5 ps after the last one's end
        t.extend(grid[1:] + 5e-12 if index else grid)
        pav.extend([level] * (grid.size - 1 if index else grid.size))
    return np.array(t), np.array(pav)


def test_steps_found_on_whole_periods():
    t, pav = stepped([-25.0, -19.0, -15.0])
    found = measure.steps(t, pav, F0, 40)
    assert [level for level, _, _ in found] == [-25.0, -19.0, -15.0]
    for index, (_, start, end) in enumerate(found):
        assert end == pytest.approx((index + 1) * 40 / F0, abs=1e-15)


def test_steps_too_short_or_garbled_raise():
    t, pav = stepped([-25.0, -19.0], periods=20)
    with pytest.raises(ValueError):
        measure.steps(t, pav, F0, 40)
    t, pav = stepped([-25.0])
    with pytest.raises(ValueError):
        measure.steps(t, pav, F0, 40)
    with pytest.raises(ValueError):
        measure.steps(t, pav[:-1], F0, 40)


def test_window_mean_and_min():
    t = np.linspace(0, 20 / F0, 20001)
    v = 0.25 + np.cos(2 * np.pi * F0 * t)
    assert measure.window_mean(t, v, t[-1], 10, F0) == pytest.approx(0.25, abs=1e-6)
    assert measure.window_min(t, v, t[-1], 10, F0) == pytest.approx(-0.75, abs=1e-4)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, t[-1], 30, F0)
    with pytest.raises(ValueError):
        measure.window_min(t, v[:-1], t[-1], 10, F0)


def test_distinct_times():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([5.0, 6.0, 7.0, 8.0])}
    kept = measure.distinct_times(data)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v"]) == [5.0, 6.0, 8.0]
    with pytest.raises(ValueError):
        measure.distinct_times({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})
    with pytest.raises(KeyError):
        measure.distinct_times({"v": np.zeros(3)})


def test_time_average_uneven_points():
    # a ramp from 0 to 2 over [0, 2] averages 1 whatever the spacing
    t = np.array([0.0, 0.1, 0.15, 1.7, 2.0])
    assert measure.time_average(t, t, 0.0, 2.0) == pytest.approx(1.0)
    assert measure.time_average(t, t, 0.5, 1.5) == pytest.approx(1.0)
    step = np.array([0.0, 0.0, 4.0, 4.0])
    assert measure.time_average(np.array([0.0, 1.0, 1.0, 3.0]), step, 0.0, 3.0) == pytest.approx(8.0 / 3.0)
    with pytest.raises(ValueError):
        measure.time_average(t, t, 1.0, 3.0)
    with pytest.raises(ValueError):
        measure.time_average(t, t[:-1], 0.0, 1.0)


@pytest.mark.parametrize("first", [True, False])
def test_sparam_worst_frequencies_either_end(tmp_path, first):
    # K least and |delta| largest at opposite ends of the span, then swapped
    plain, worst_k, worst_delta = (0.0, 0.5, 0.5, 0.0), (0.0, 0.5, 0.9, 0.0), (0.8, 0.5, 0.01, 0.8)
    parts = [worst_k, plain, plain, worst_delta] if first else [worst_delta, plain, plain, worst_k]
    rows = [(f, *part) for f, part in zip((1e9, 2e9, 3.5e9, 5e9), parts)]
    figures = measure.sparam_figures(write_s2p(tmp_path / "pad.s2p", rows))
    assert figures["f_k"] == pytest.approx(1e9 if first else 5e9)
    assert figures["f_delta"] == pytest.approx(5e9 if first else 1e9)
    assert figures["k_min"] == pytest.approx((1 + 0.45 ** 2) / (2 * 0.45))
    assert figures["delta_max"] == pytest.approx(0.64 - 0.005)


def step_traces(steps=3, points=11, tstep=1e-9):
    # device m1 peaks at 1.0 V (dg) in step 0, m2 at 2.5 V (ds) in step 1, m1 at 1.8 V (dg) in step 2
    t = np.linspace(0, steps * tstep, steps * (points - 1) + 1)
    level = np.minimum((t // tstep).astype(int), steps - 1)
    d1 = np.choose(level, [1.0, 0.2, 1.8])
    s2 = np.choose(level, [0.1, -2.0, 0.3])
    return t, {"d1": d1, "g1": np.zeros_like(t), "d2": 0.5 + 0 * t, "g2": 0.4 + 0 * t, "s2": s2}


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[::-1]])
def test_step_vmax_each_step(devices):
    t, traces = step_traces()
    # a step's ends are shared: the last point of step 0 is the first of step 1
    traces["d1"][10] = 1.0
    traces["s2"][10] = 0.1
    rows = measure.step_vmax(t, traces, devices, 1e-9, 3)
    assert [(round(value, 9), device, pair) for value, device, pair in rows] == [
        (1.0, "m1", "dg"), (2.5, "m2", "ds"), (1.8, "m1", "dg")]


def test_step_vmax_garbled_raises():
    t, traces = step_traces()
    with pytest.raises(ValueError):
        measure.step_vmax(t, traces, DEVICES, 1e-9, 4)
    with pytest.raises(ValueError):
        measure.step_vmax(t[::-1], traces, DEVICES, 1e-9, 3)
    broken = dict(traces, s2=np.where(t > 2e-9, np.nan, traces["s2"]))
    with pytest.raises(ValueError):
        measure.step_vmax(t, broken, DEVICES, 1e-9, 3)
    with pytest.raises(ValueError):
        measure.step_vmax(t, dict(traces, g2=traces["g2"][:-1]), DEVICES, 1e-9, 3)
    with pytest.raises(KeyError):
        measure.step_vmax(t, {k: v for k, v in traces.items() if k != "d2"}, DEVICES, 1e-9, 3)


@pytest.mark.parametrize("values, expected", [([1.5, 1.9, 2.1, 1.7, 2.3], 2), ([1.5, 1.98, 1.97, 1.99, 2.5], 3),
                                              ([2.3, 1.7, 2.1, 1.9, 1.5], 0), ([1.0, 1.2, 1.3, 1.4, 1.5], None)])
def test_first_over(values, expected):
    assert measure.first_over([-4, -2, 0, 2, 4], values, 1.98) == expected


@pytest.mark.parametrize("levels, values", [([-4, -2, 0], [1.0, 2.0]), ([-4, -2, -2], [1.0, 2.0, 2.1]),
                                            ([0, -2, -4], [1.0, 2.0, 2.1]), ([-4, -2, 0], [1.0, np.nan, 2.1]),
                                            ([], [])])
def test_first_over_garbled_raises(levels, values):
    with pytest.raises(ValueError):
        measure.first_over(levels, values, 1.98)
