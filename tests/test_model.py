"""Behavioural model tests."""

import math

import numpy as np
import pytest

from homstack import measure, model

# pcomp's steps, then on past its last one
STEPS = np.concatenate(([-25.0, -19.0, -15.0, -12.0], np.arange(-10.0, 9.0)))
FINE = np.arange(-25.0, 8.0 + 1e-9, 0.01)
POINTS = FINE.size


def limiter(u, vs, sharpness):
    return vs * np.tanh((u / vs) ** sharpness) ** (1.0 / sharpness)


def expanding(amplitude):
    # gain rises about 0.5 dB, then a soft tanh limit
    gain = 10.0 * (1.0 + 0.12 * np.tanh((amplitude / 0.1) ** 2))
    phase = 0.4 + 0.35 * np.tanh((amplitude / 0.3) ** 2)
    return limiter(gain * amplitude, 4.0, 1.0) * np.exp(1j * phase)


def drooping(amplitude):
    # gain droops about 0.7 dB, stays flat, then a sharper limit
    gain = 10.0 * (1.0 - 0.09 * np.tanh((amplitude / 0.04) ** 2))
    phase = -2.0 - 0.3 * np.tanh((amplitude / 0.5) ** 2)
    return limiter(gain * amplitude, 3.0, 2.0) * np.exp(1j * phase)


CURVES = {"expanding": expanding, "drooping": drooping}


@pytest.fixture(scope="module", params=sorted(CURVES))
def fitted(request):
    curve = CURVES[request.param]
    amplitude = model.dbm_to_amplitude(STEPS)
    return request.param, curve, model.fit_stage(amplitude, curve(amplitude))


def linear(g=10.0, phase=0.0):
    return model.Stage(g=g, a=0.0, b=0.0, vsat=math.inf, p=1.0, phase=phase, alpha=0.0, beta=0.0)


def rapp_stage(vsat=4.0, alpha=0.2, phase=-0.5):
    return model.Stage(g=2.0, a=0.0, b=0.0, vsat=vsat, p=2.0, phase=phase, alpha=alpha, beta=0.5)


def test_amplitude_and_dbm():
    # 10 dBm in 50 ohm is 1 V peak
    assert model.dbm_to_amplitude(10.0) == pytest.approx(1.0)
    assert model.amplitude_to_dbm(model.dbm_to_amplitude(-7.3)) == pytest.approx(-7.3)
    assert model.dbm_to_amplitude(10.0, r=25.0) == pytest.approx(math.sqrt(0.5))


def test_synthetic_curves_have_their_shapes():
    gain = {name: model.amplitude_to_dbm(np.abs(curve(model.dbm_to_amplitude(FINE)))) - FINE
            for name, curve in CURVES.items()}
    rise = gain["expanding"] - gain["expanding"][0]
    droop = gain["drooping"] - gain["drooping"][0]
    plateau = (FINE >= -12.0) & (FINE <= -8.0)
    assert 0.4 < rise.max() < 0.6
    assert -0.8 < droop[plateau].min() < droop[plateau].max() < -0.65


def test_fit_matches_p1db(fitted):
    name, curve, stage = fitted
    output = curve(model.dbm_to_amplitude(FINE))
    pin_at, reference = measure.p1db(FINE, model.amplitude_to_dbm(np.abs(output)))
    op1db, _, _ = model.p1db([stage], -25.0, 8.0, POINTS)
    print(f"{name}: curve {reference:.3f} dBm, fit {op1db:.3f} dBm")
    assert abs(op1db - reference) < 0.1


def test_fit_matches_ampm(fitted):
    name, curve, stage = fitted
    output = curve(model.dbm_to_amplitude(FINE))
    pin_at, _ = measure.p1db(FINE, model.amplitude_to_dbm(np.abs(output)))
    reference = measure.ampm_deg(np.rad2deg(np.angle(output)), FINE, pin_at)
    _, ampm, _ = model.p1db([stage], -25.0, 8.0, POINTS)
    print(f"{name}: curve {reference:.2f} deg, fit {ampm:.2f} deg")
    assert abs(ampm - reference) < 1.5

    # signed phase at every step
    amplitude = model.dbm_to_amplitude(STEPS)
    error = np.rad2deg(np.angle(stage(amplitude) * np.conj(curve(amplitude))))
    assert np.all(np.abs(error) < 2.5)


# the driver block's steps at ff_cold_hicap (model bench): input and output in V peak, phase in
# degrees; the phase rises 13 degrees and falls back
DRIVER_STEPS = np.array([
    (0.0177828, 0.0817187, -145.177), (0.0354813, 0.161194, -141.895),
    (0.0562341, 0.254438, -138.272), (0.0794328, 0.356195, -135.644),
    (0.0891251, 0.397855, -134.892), (0.1, 0.443895, -134.192), (0.112202, 0.494713, -133.569),
    (0.125893, 0.55062, -133.035), (0.141254, 0.61183, -132.605), (0.158489, 0.678456, -132.315),
    (0.177828, 0.750471, -132.23), (0.199526, 0.827489, -132.4), (0.223872, 0.908223, -132.781),
    (0.251189, 0.990881, -133.302), (0.281838, 1.07329, -133.911), (0.316228, 1.1518, -134.636),
    (0.354813, 1.22082, -135.543), (0.398107, 1.27889, -136.646), (0.446684, 1.32902, -137.888),
    (0.501187, 1.37346, -139.207), (0.562341, 1.41325, -140.555), (0.630957, 1.44898, -141.894),
    (0.707946, 1.48104, -143.196), (0.794328, 1.50978, -144.441)])


def test_phase_that_rises_then_falls_keeps_its_reference():
    amplitude, magnitude, phase = DRIVER_STEPS.T
    output = magnitude * np.exp(1j * np.deg2rad(phase))
    stage = model.fit_stage(amplitude, output)
    error = np.rad2deg(np.angle(stage(amplitude) * np.conj(output)))
    assert abs(error[0]) < 3.0


def test_fit_never_exceeds_largest_output(fitted):
    name, curve, stage = fitted
    largest = np.max(np.abs(curve(model.dbm_to_amplitude(STEPS))))
    beyond = model.dbm_to_amplitude(STEPS[-1] + np.linspace(0.0, 20.0, 201))
    assert np.all(stage.amplitude(beyond) <= largest * (1.0 + 1e-12))
    assert np.all(np.diff(stage.amplitude(beyond)) >= 0.0)


def test_monotone_exactly_down_to_a_ninth():
    amplitude = np.linspace(0.0, 5.0, 50001)
    edge = model.bounded_gain(amplitude, 1.0, 1.0 / 9.0, 1.0)
    below = model.bounded_gain(amplitude, 1.0, 0.9 / 9.0, 1.0)
    assert np.all(np.diff(edge) >= 0.0)
    assert np.any(np.diff(below) < 0.0)
    with pytest.raises(ValueError):
        model.Stage(g=1.0, a=0.9 / 9.0, b=1.0, vsat=1.0, p=2.0, phase=0.0, alpha=0.0, beta=0.0)


@pytest.mark.parametrize("shift_db", [0.6, -0.6])
def test_p1db_error_either_sign(shift_db):
    # vsat scales the whole curve, so P1dB moves by exactly its ratio
    reference, _, _ = model.p1db([linear(), rapp_stage()], -25.0, 10.0, 3501)
    moved = rapp_stage(vsat=4.0 * 10.0 ** (shift_db / 20.0))
    op1db, _, _ = model.p1db([linear(), moved], -25.0, 10.0, 3501)
    assert op1db - reference == pytest.approx(shift_db, abs=2e-3)
    assert measure.p1db_error_db(op1db, reference) == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("alpha", [0.2, -0.2])
def test_ampm_is_a_magnitude(alpha):
    _, ampm, pin_at = model.p1db([linear(), rapp_stage(alpha=alpha)], -25.0, 10.0, 3501)
    # Saleh's phase of the second stage's input, ten times the drive
    a_in = 10.0 * model.dbm_to_amplitude(np.array([-25.0, pin_at]))
    shift = np.rad2deg(0.2 * a_in ** 2 / (1.0 + 0.5 * a_in ** 2))
    assert ampm > 0
    assert ampm == pytest.approx(abs(shift[1] - shift[0]), abs=1e-6)


def test_cascade_p1db_by_hand():
    stages = [linear(10.0, 0.3), rapp_stage()]
    op1db, ampm, pin_at = model.p1db(stages, -25.0, 10.0, 3501)

    # Rapp's compression, against its own at the -25 dBm reference
    vsat, p = 4.0, 2.0
    u_ref = 20.0 * model.dbm_to_amplitude(-25.0)
    c_ref = (1.0 + (u_ref / vsat) ** (2 * p)) ** (-1.0 / (2 * p))
    target = c_ref * 10.0 ** (-1.0 / 20.0)
    u_at = vsat * (target ** (-2 * p) - 1.0) ** (1.0 / (2 * p))
    expected_pin = model.amplitude_to_dbm(u_at / 20.0)
    expected_out = model.amplitude_to_dbm(u_at * target)

    # Saleh's phase of the second stage's input, half of u
    a_at, a_ref = u_at / 2.0, u_ref / 2.0
    expected_ampm = np.rad2deg(0.2 * (a_at ** 2 / (1 + 0.5 * a_at ** 2)
                                      - a_ref ** 2 / (1 + 0.5 * a_ref ** 2)))
    print(f"cascade: {op1db:.4f} dBm at {pin_at:.4f} dBm, "
          f"by hand {expected_out:.4f} dBm at {expected_pin:.4f} dBm")
    assert op1db == pytest.approx(expected_out, abs=0.01)
    assert pin_at == pytest.approx(expected_pin, abs=0.01)
    assert ampm == pytest.approx(expected_ampm, abs=0.01)


def test_cascade_phases_add():
    first, second = linear(10.0, 0.3), rapp_stage()
    x = model.dbm_to_amplitude(np.array([-25.0, -5.0, 5.0])) * np.exp(1j * 2.5)
    y = model.cascade([first, second], x)
    a_in = 10.0 * np.abs(x)
    expected = 2.5 + 0.3 - 0.5 + 0.2 * a_in ** 2 / (1.0 + 0.5 * a_in ** 2)
    assert np.allclose(np.angle(y * np.exp(-1j * expected)), 0.0, atol=1e-12)
    assert np.allclose(np.abs(y), second.amplitude(10.0 * np.abs(x)))
    _, phase = model.compression([first, second], np.array([-25.0, -5.0, 5.0]))
    assert np.allclose(np.deg2rad(phase) - expected + 2.5, 0.0, atol=1e-9)


def band_noise(size, fs, low, high, power_w, seed):
    # complex white noise kept only in [low, high], at power_w in 50 ohm
    rng = np.random.default_rng(seed)
    spectrum = np.fft.fft(rng.standard_normal(size) + 1j * rng.standard_normal(size))
    f = np.fft.fftfreq(size, 1.0 / fs)
    spectrum[(f < low) | (f > high)] = 0.0
    noise = np.fft.ifft(spectrum)
    return noise * math.sqrt(power_w * 2.0 * model.R0 / np.mean(np.abs(noise) ** 2))


@pytest.fixture(scope="module")
def record():
    return model.ofdm(1)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_aclr_picks_the_worse_side(record, worse):
    x, fs = record
    main = np.mean(np.abs(x) ** 2) / (2.0 * model.R0)
    levels = {"lower": -35.0, "upper": -35.0}
    levels[worse] = -25.0
    y = (x + band_noise(x.size, fs, -150e6, -50e6, main * 10 ** (levels["lower"] / 10), 11)
         + band_noise(x.size, fs, 50e6, 150e6, main * 10 ** (levels["upper"] / 10), 12))
    result = model.aclr(y, fs)
    print(f"{worse}: lower {result['lower_dbc']:.2f} dBc, upper {result['upper_dbc']:.2f} dBc")
    assert result["lower_dbc"] == pytest.approx(levels["lower"], abs=0.3)
    assert result["upper_dbc"] == pytest.approx(levels["upper"], abs=0.3)
    assert result["aclr_dbc"] == pytest.approx(-25.0, abs=0.3)


def test_aclr_spectrum_is_sorted_and_in_dbm(record):
    x, fs = record
    result = model.aclr(x, fs)
    f, psd = result["f"], result["psd_dbm_hz"]
    assert np.all(np.diff(f) > 0) and f[0] < -240e6 and f[-1] > 240e6
    # 10 dBm spread evenly over 98.28 MHz
    level = np.median(psd[np.abs(f) < 40e6])
    assert level == pytest.approx(10.0 - 10 * math.log10(98.28e6), abs=0.3)
    assert result["aclr_dbc"] < -50.0


def test_ofdm_record(record):
    x, fs = record
    assert fs == 491.52e6
    assert np.mean(np.abs(x) ** 2) == pytest.approx(1.0)
    assert 9.0 < model.papr_db(x) < 14.0

    # occupied bandwidth between the -20 dB edges
    result = model.aclr(x, fs)
    f, psd = result["f"], result["psd_dbm_hz"]
    inside = f[psd >= np.median(psd[np.abs(f) < 40e6]) - 20.0]
    width = inside.max() - inside.min()
    print(f"ofdm: occupied {width / 1e6:.2f} MHz, PAPR {model.papr_db(x):.2f} dB")
    assert width == pytest.approx(98.28e6, abs=0.5e6)

    # seeded
    assert np.array_equal(x, model.ofdm(1)[0])
    assert not np.allclose(x, model.ofdm(2)[0])


def test_add_noise_density():
    fs = 491.52e6
    noise = model.add_noise(np.zeros(2 ** 18, dtype=complex), fs, -150.0, 5)
    result = model.aclr(noise, fs)
    level = 10 * math.log10(np.mean(10 ** (result["psd_dbm_hz"] / 10)))
    assert level == pytest.approx(-150.0, abs=0.3)
    assert np.array_equal(noise, model.add_noise(np.zeros(2 ** 18), fs, -150.0, 5))


def test_envelope_carries_the_one_sided_density():
    # real white noise: one-sided density N0 = 2 sigma^2 / (F R0) in W/Hz
    rate, carrier, bandwidth = 1.6e9, 400e6, 200e6
    rng = np.random.default_rng(7)
    v = rng.standard_normal(2 ** 20)
    n0 = 2.0 / (rate * model.R0)

    # complex envelope about the carrier, band-limited to +/- bandwidth / 2
    t = np.arange(v.size) / rate
    spectrum = np.fft.fft(2.0 * v * np.exp(-2j * np.pi * carrier * t))
    spectrum[np.abs(np.fft.fftfreq(v.size, 1.0 / rate)) > bandwidth / 2] = 0.0
    envelope = np.fft.ifft(spectrum)

    # the envelope's power over the band is N0 times the band
    power = np.mean(np.abs(envelope) ** 2) / (2.0 * model.R0)
    assert 10 * math.log10(power / (n0 * bandwidth)) == pytest.approx(0.0, abs=0.1)

    # add_noise at N0 over a record of that bandwidth carries the same power
    density_dbm_hz = 10 * math.log10(n0 / 1e-3)
    added = model.add_noise(np.zeros(2 ** 17), bandwidth, density_dbm_hz, 8)
    added_power = np.mean(np.abs(added) ** 2) / (2.0 * model.R0)
    assert 10 * math.log10(added_power / power) == pytest.approx(0.0, abs=0.1)


def test_drive_for_output():
    stages = [linear(), rapp_stage()]
    x, _ = model.ofdm(3, symbols=2)
    for target in (-5.0, 12.0):
        scale = model.drive_for_output(stages, x, target)
        output = model.cascade(stages, scale * x)
        assert model.average_dbm(output) == pytest.approx(target, abs=0.01)
    # the limiter caps the average below vsat's 22 dBm
    with pytest.raises(ValueError):
        model.drive_for_output(stages, x, 23.0)


@pytest.mark.parametrize("amplitudes, outputs", [
    ([0.01, 0.02, 0.03], [0.1, 0.2, 0.3]),
    ([0.01, 0.02, np.nan, 0.04, 0.05], [0.1, 0.2, 0.3, 0.4, 0.5]),
    ([0.01, 0.02, 0.03, 0.04, 0.05], [0.1, 0.2, np.nan, 0.4, 0.5]),
    ([0.05, 0.04, 0.03, 0.02, 0.01], [0.5, 0.4, 0.3, 0.2, 0.1]),
    ([0.01, 0.02, 0.03, 0.04, 0.05], [0.1, 0.2, 0.3, 0.4]),
    ([-0.01, 0.02, 0.03, 0.04, 0.05], [0.1, 0.2, 0.3, 0.4, 0.5]),
])
def test_fit_stage_garbled_raises(amplitudes, outputs):
    with pytest.raises(ValueError):
        model.fit_stage(amplitudes, np.asarray(outputs, dtype=complex))


@pytest.mark.parametrize("stages", [
    [linear()],
    [model.Stage(g=10.0, a=2.0, b=1.0, vsat=math.inf, p=2.0, phase=0.0, alpha=0.0, beta=0.0)],
])
def test_p1db_without_compression_raises(stages):
    with pytest.raises(ValueError):
        model.p1db(stages, -25.0, 10.0, 3501)
