"""Behavioural model of the amplifier."""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch

from homstack import measure

R0 = 50.0

# resource blocks at 30 kHz spacing, by channel bandwidth in MHz (NR base station radio
# transmission and reception, section 5.3.2: transmission bandwidth configuration)
RESOURCE_BLOCKS_30KHZ = {5: 11, 10: 24, 15: 38, 20: 51, 25: 65, 30: 78, 40: 106, 50: 133,
                         60: 162, 70: 189, 80: 217, 90: 245, 100: 273}

# fit starts and limits, by count
TRANSITIONS = (0.05, 0.15, 0.4)
GAIN_RATIOS = (0.85, 1.25)
SMOOTHNESS_STARTS = (1.0, 3.0)
PHASE_BETAS = (0.0, 1.0, 10.0, 100.0)
MAX_NFEV = 200

# weight of the reference step and of the steps near the measured P1dB
REFERENCE_WEIGHT = 30.0
P1DB_SPAN_DB = 1.5
# the same steps' weight in the AM-PM fit
# Unweighted, the driver block's phase at ff_cold_hicap (up 13 degrees, then down) was fitted
# 10 degrees off at its first step; at 30 the expanding test curve's top steps were 6 off.
PHASE_WEIGHT = 3.0


def dbm_to_amplitude(p_dbm, r=R0):
    return np.sqrt(2.0 * r * 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0))


def amplitude_to_dbm(a, r=R0):
    return measure.power_dbm(a, r)


def rapp(u, vsat, p):
    # u / (1 + (u / vsat)^(2p))^(1 / 2p), in logs so that no power overflows
    with np.errstate(divide="ignore"):
        exponent = 2.0 * p * np.log(u / vsat)
    return u * np.exp(-np.logaddexp(0.0, exponent) / (2.0 * p))


def bounded_gain(amplitude, g, a, b):
    square = amplitude ** 2
    return g * amplitude * (1.0 + a * square) / (1.0 + b * square)


def saleh_phase(amplitude, alpha, beta):
    square = amplitude ** 2
    return alpha * square / (1.0 + beta * square)


# one stage, memoryless AM-AM and AM-PM
@dataclass(frozen=True)
class Stage:
    g: float
    a: float
    b: float
    vsat: float
    p: float
    phase: float
    alpha: float
    beta: float

    def __post_init__(self):
        values = (self.g, self.a, self.b, self.p, self.phase, self.alpha, self.beta)
        if not all(math.isfinite(value) for value in values):
            raise ValueError("stage parameters must be finite")
        # the bound a >= b / 9 keeps the amplitude monotone, to rounding
        if not (self.g > 0 and self.b >= 0 and self.a >= self.b / 9.0 * (1.0 - 1e-9)):
            raise ValueError("need g > 0, b >= 0 and a >= b / 9")
        if not (self.vsat > 0 and self.p > 0 and self.beta >= 0):
            raise ValueError("need vsat > 0, p > 0 and beta >= 0")

    def amplitude(self, a_in):
        amplitude = np.abs(np.asarray(a_in))
        return rapp(bounded_gain(amplitude, self.g, self.a, self.b), self.vsat, self.p)

    def phase_shift(self, a_in):
        amplitude = np.abs(np.asarray(a_in))
        return self.phase + saleh_phase(amplitude, self.alpha, self.beta)

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        amplitude = np.abs(x)
        return self.amplitude(amplitude) * np.exp(1j * (np.angle(x) + self.phase_shift(amplitude)))


def _steps(amp_in, out):
    amp_in = np.asarray(amp_in, dtype=float)
    out = np.asarray(out, dtype=complex)
    if amp_in.ndim != 1 or out.ndim != 1 or amp_in.size != out.size:
        raise ValueError("amp_in and out must be 1-D and of equal length")
    if amp_in.size < 5:
        raise ValueError("need at least 5 steps")
    if not (np.all(np.isfinite(amp_in)) and np.all(np.isfinite(out))):
        raise ValueError("steps hold non-finite values")
    if np.any(amp_in <= 0) or np.any(np.diff(amp_in) <= 0):
        raise ValueError("amp_in must be positive and rising")
    if np.any(np.abs(out) == 0):
        raise ValueError("out holds a zero output")
    return amp_in, out


def _best(residual, starts, lower, upper):
    best = None
    for start in starts:
        start = np.clip(start, lower, upper)
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=MAX_NFEV)
        if best is None or result.cost < best.cost:
            best = result
    return best.x


def _weights(pin_dbm, pout_dbm):
    # P1dB is read against the first step, so the first step and the steps within
    # P1DB_SPAN_DB of the measured P1dB weigh more; a sweep short of it weighs its first only
    weight = np.ones_like(pin_dbm)
    try:
        pin_at, _ = measure.p1db(pin_dbm, pout_dbm)
        weight[np.abs(pin_dbm - pin_at) <= P1DB_SPAN_DB] = REFERENCE_WEIGHT
    except ValueError:
        pass
    weight[0] = REFERENCE_WEIGHT
    return weight


def _fit_amam(x, y, weight):
    # x and y normalised to the last input and the largest output
    limit = 1.0 / x[0] ** 2
    g0 = y[0] / x[0]

    # theta = g, b, c, vsat, p with a = c + b / 9
    def residual(theta):
        g, b, c, vsat, p = theta
        model = rapp(bounded_gain(x, g, c + b / 9.0, b), vsat, p)
        return weight * 20.0 * np.log10(model / y)

    lower = np.array([g0 / 4.0, 0.0, 0.0, 0.25, 0.5])
    upper = np.array([g0 * 4.0, limit, limit, 1.0, 10.0])

    # linear start, then a transition at each of a few levels, expanding or drooping
    shapes = [(0.0, 0.0)]
    for transition, ratio in itertools.product(TRANSITIONS, GAIN_RATIOS):
        b = min(1.0 / transition ** 2, limit)
        shapes.append((b, max(ratio * b - b / 9.0, 0.0)))
    starts = [np.array([g0, b, c, 0.999, p])
              for (b, c), p in itertools.product(shapes, SMOOTHNESS_STARTS)]
    g, b, c, vsat, p = _best(residual, starts, lower, upper)
    return g, c + b / 9.0, b, vsat, p


def _fit_ampm(x, phase, weight):
    limit = 1.0 / x[0] ** 2
    square = x ** 2

    def residual(theta):
        offset, alpha, beta = theta
        return weight * np.rad2deg(offset + saleh_phase(x, alpha, beta) - phase)

    swing = 2.0 * math.pi * (1.0 + limit)
    lower = np.array([phase[0] - math.pi, -swing, 0.0])
    upper = np.array([phase[0] + math.pi, swing, limit])

    # start each beta from the linear solution for offset and alpha
    starts = []
    for beta in PHASE_BETAS:
        beta = min(beta, limit)
        design = np.column_stack((np.ones_like(x), square / (1.0 + beta * square)))
        (offset, alpha), *_ = np.linalg.lstsq(design, phase, rcond=None)
        starts.append(np.array([offset, alpha, beta]))
    return _best(residual, starts, lower, upper)


def fit_stage(amp_in, out):
    amp_in, out = _steps(amp_in, out)
    scale_in = amp_in[-1]
    scale_out = float(np.max(np.abs(out)))

    # AM-AM in dB of the output amplitude
    weight = _weights(amplitude_to_dbm(amp_in), amplitude_to_dbm(np.abs(out)))
    g, a, b, vsat, p = _fit_amam(amp_in / scale_in, np.abs(out) / scale_out, weight)

    # AM-PM in degrees, unwrapped against the first step, the same steps weighted more lightly:
    # a phase that rises and then falls (as the driver's does) is beyond Saleh's form, and
    # the reference step and the steps about P1dB must hold where AM-PM at P1dB is read
    offset, alpha, beta = _fit_ampm(amp_in / scale_in, np.unwrap(np.angle(out)),
                                    np.where(weight > 1.0, PHASE_WEIGHT, 1.0))

    return Stage(g=float(g * scale_out / scale_in), a=float(a / scale_in ** 2),
                 b=float(b / scale_in ** 2), vsat=float(vsat * scale_out), p=float(p),
                 phase=float(np.angle(np.exp(1j * offset))), alpha=float(alpha / scale_in ** 2),
                 beta=float(beta / scale_in ** 2))


def cascade(stages, x):
    if len(stages) == 0:
        raise ValueError("no stages")
    y = np.asarray(x, dtype=complex)
    for stage in stages:
        y = stage(y)
    return y


def compression(stages, pin_dbm):
    pin = np.atleast_1d(np.asarray(pin_dbm, dtype=float))
    y = cascade(stages, dbm_to_amplitude(pin))
    return amplitude_to_dbm(np.abs(y)), np.rad2deg(np.unwrap(np.angle(y)))


def p1db(stages, pin_low, pin_high, points):
    if not (pin_high > pin_low and int(points) >= 2):
        raise ValueError("need pin_high > pin_low and at least two points")
    pin = np.linspace(pin_low, pin_high, int(points))
    pout, phase = compression(stages, pin)

    # the lowest point, -25 dBm, is the compression reference, as in pcomp
    pin_at, pout_at = measure.p1db(pin, pout)
    return pout_at, measure.ampm_deg(phase, pin, pin_at), pin_at


def ofdm(seed, bandwidth=100e6, spacing=30e3, oversample=4, symbols=14):
    megahertz = round(bandwidth / 1e6)
    if spacing != 30e3 or megahertz * 1e6 != bandwidth or megahertz not in RESOURCE_BLOCKS_30KHZ:
        raise ValueError("no resource-block table for this bandwidth and spacing")
    if int(oversample) < 1 or int(symbols) < 1:
        raise ValueError("oversample and symbols must be at least 1")
    used = 12 * RESOURCE_BLOCKS_30KHZ[megahertz]
    size = 2 ** math.ceil(math.log2(bandwidth / spacing)) * int(oversample)
    prefix = 288 * size // 4096
    ramp = prefix // 4

    # 64-QAM on every occupied subcarrier
    rng = np.random.default_rng(seed)
    levels = 2 * rng.integers(0, 8, size=(int(symbols), used, 2)) - 7
    symbols_qam = (levels[..., 0] + 1j * levels[..., 1]) / math.sqrt(42.0)

    # The carrier sits on subcarrier 0, which carries data as in NR (no empty DC subcarrier),
    # so the grid runs from -used/2 to used/2 - 1.
    grid = np.zeros((int(symbols), size), dtype=complex)
    grid[:, np.arange(-used // 2, used // 2) % size] = symbols_qam
    body = np.fft.ifft(grid, axis=1)

    # prefix and a cyclic suffix, raised-cosine edges
    length = size + prefix
    extended = np.concatenate((body[:, -prefix:], body, body[:, :ramp]), axis=1)
    edge = 0.5 - 0.5 * np.cos(np.pi * (np.arange(ramp) + 0.5) / ramp)
    window = np.ones(length + ramp)
    window[:ramp] = edge
    window[length:] = edge[::-1]
    extended *= window

    # Each suffix overlaps the next symbol's prefix by a quarter of it, which holds the
    # record's own leakage near -58 dBc; the last suffix wraps onto the first symbol.
    record = extended[:, :length].copy()
    record[:, :ramp] += np.roll(extended[:, length:], 1, axis=0)
    x = record.ravel()
    return x / np.sqrt(np.mean(np.abs(x) ** 2)), size * spacing


def papr_db(x):
    power = np.abs(np.asarray(x, dtype=complex)) ** 2
    if power.size == 0 or not np.all(np.isfinite(power)) or not np.mean(power) > 0:
        raise ValueError("need a finite, non-zero record")
    return float(10.0 * np.log10(np.max(power) / np.mean(power)))


def average_dbm(y, r=R0):
    return float(10.0 * np.log10(np.mean(np.abs(y) ** 2) / (2.0 * r) / 1e-3))


def _output_dbm(stages, amplitude):
    # the stages' amplitudes alone set the average power
    for stage in stages:
        amplitude = stage.amplitude(amplitude)
    return average_dbm(amplitude)


def drive_for_output(stages, x, pout_dbm, iterations=60):
    amplitude = np.abs(np.asarray(x, dtype=complex))
    rms = math.sqrt(float(np.mean(amplitude ** 2)))
    if len(stages) == 0 or not rms > 0 or not np.all(np.isfinite(amplitude)):
        raise ValueError("need stages and a finite, non-zero record")

    # six decades each side of the small-signal drive
    gain = math.prod(stage.g for stage in stages)
    linear = math.log(float(dbm_to_amplitude(pout_dbm)) / (gain * rms))
    low, high = linear - 6.0 * math.log(10.0), linear + 6.0 * math.log(10.0)
    if not (_output_dbm(stages, math.exp(low) * amplitude) <= pout_dbm
            <= _output_dbm(stages, math.exp(high) * amplitude)):
        raise ValueError("no drive in the model's range gives that output")

    # bisect in log of the drive
    for _ in range(int(iterations)):
        middle = 0.5 * (low + high)
        if _output_dbm(stages, math.exp(middle) * amplitude) < pout_dbm:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def add_noise(y, fs, density_dbm_hz, seed, r=R0):
    y = np.asarray(y, dtype=complex)
    if not fs > 0:
        raise ValueError("fs must be positive")

    # A bandpass noise of one-sided density N0 has a complex envelope whose two-sided density
    # about the carrier is N0 again in the |x|^2 / (2 r) convention, so the record's span fs
    # carries N0 fs, shared equally by I and Q.
    density_w_hz = 1e-3 * 10.0 ** (density_dbm_hz / 10.0)
    sigma = math.sqrt(r * density_w_hz * fs)
    rng = np.random.default_rng(seed)
    return y + sigma * (rng.standard_normal(y.shape) + 1j * rng.standard_normal(y.shape))


def band_power(f, psd, low, high):
    # each bin weighted by the part of its width inside the band
    width = f[1] - f[0]
    overlap = np.clip(np.minimum(f + width / 2, high) - np.maximum(f - width / 2, low), 0.0, None)
    return float(np.sum(psd * overlap))


def aclr(y, fs, channel=100e6, offset=100e6, nperseg=4096):
    y = np.asarray(y, dtype=complex)
    if y.ndim != 1 or y.size < nperseg or not np.all(np.isfinite(y)):
        raise ValueError("need a finite 1-D record of at least nperseg samples")
    if offset + channel / 2 > fs / 2:
        raise ValueError("adjacent channel lies outside the record's bandwidth")

    # Hann, nperseg points (120 kHz bins at 491.52 MHz), half overlapped
    f, psd = welch(y, fs=fs, window="hann", nperseg=nperseg, noverlap=nperseg // 2,
                   detrend=False, return_onesided=False, scaling="density")
    f, psd = np.fft.fftshift(f), np.fft.fftshift(psd) / (2.0 * R0)

    # channel powers in W
    main = band_power(f, psd, -channel / 2, channel / 2)
    lower = band_power(f, psd, -offset - channel / 2, -offset + channel / 2)
    upper = band_power(f, psd, offset - channel / 2, offset + channel / 2)
    if not main > 0:
        raise ValueError("no power in the main channel")
    with np.errstate(divide="ignore"):
        lower_dbc = float(10.0 * np.log10(lower / main))
        upper_dbc = float(10.0 * np.log10(upper / main))
        psd_dbm_hz = 10.0 * np.log10(psd / 1e-3)
    return {"aclr_dbc": max(lower_dbc, upper_dbc), "lower_dbc": lower_dbc,
            "upper_dbc": upper_dbc, "f": f, "psd_dbm_hz": psd_dbm_hz}
