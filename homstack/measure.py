"""Product measurements."""

import math
import os

import numpy as np

PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
GROUND = ("0", "gnd")


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _trace(t, v, name="v"):
    t = _vector(t, "t")
    v = _vector(v, name)
    if t.size != v.size:
        raise ValueError(f"t and {name} differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not sorted")
    return t, v


def phasor(t, v, freq, t_end, periods, points_per_period=64):
    t, v = _trace(t, v)
    if not (freq > 0 and periods >= 1 and points_per_period >= 64):
        raise ValueError("freq, periods or points_per_period out of range")
    periods = int(periods)
    t_start = t_end - periods / freq
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError("window lies outside the time points")
    # resample whole periods on a uniform grid, end point excluded
    count = periods * int(points_per_period)
    grid = t_start + np.arange(count) * (t_end - t_start) / count
    samples = np.interp(grid, t, v)
    # project onto the tone; peak amplitude, phase against absolute time
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def power_dbm(amplitude, r=50.0):
    if r <= 0:
        raise ValueError("r must be positive")
    power = np.abs(amplitude) ** 2 / (2.0 * r)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power / 1e-3)


def p1db(pin_dbm, pout_dbm, compression=1.0):
    pin = _vector(pin_dbm, "pin_dbm")
    pout = _vector(pout_dbm, "pout_dbm")
    if pin.size != pout.size or pin.size < 2:
        raise ValueError("need at least two steps of equal length")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("pin_dbm is not strictly increasing")
    if compression <= 0:
        raise ValueError("compression must be positive")
    gain = pout - pin
    target = gain[0] - compression
    for step in range(1, gain.size):
        if gain[step] <= target:
            # interpolate in dB between this step and the previous one
            fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
            pin_at = pin[step - 1] + fraction * (pin[step] - pin[step - 1])
            return float(pin_at), float(pin_at + target)
    raise ValueError("compression point not reached")


def pae_pct(pout_w, pin_w, pdc_w):
    pdc = np.asarray(pdc_w, dtype=float)
    if np.any(~(pdc > 0)):
        raise ValueError("dc power must be positive")
    return 100.0 * (np.asarray(pout_w, dtype=float) - np.asarray(pin_w, dtype=float)) / pdc


def interp_at(x, y, x0):
    x = _vector(x, "x")
    y = _vector(y, "y")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    if not (x[0] <= x0 <= x[-1]):
        raise ValueError("x0 lies outside x")
    return float(np.interp(x0, x, y))


def wrap_deg(angle):
    return (float(angle) + 180.0) % 360.0 - 180.0


def ampm_deg(phase_deg, pin_dbm, pin_at):
    phase = _vector(phase_deg, "phase_deg")
    # unwrap before reading between steps
    unwrapped = np.rad2deg(np.unwrap(np.deg2rad(phase)))
    return abs(wrap_deg(interp_at(pin_dbm, unwrapped, pin_at) - unwrapped[0]))


def ampm_excursion_deg(phase_deg, pin_dbm, pin_at):
    """Largest change of the phase from the lowest step's over every step up to pin_at, and at
    pin_at itself: a phase that rises and falls back by P1dB still counts its peak."""
    phase = _vector(phase_deg, "phase_deg")
    pin = _vector(pin_dbm, "pin_dbm")
    if phase.size != pin.size or pin.size < 2:
        raise ValueError("need at least two steps of equal length")
    if not (pin[0] <= pin_at <= pin[-1]):
        raise ValueError("pin_at lies outside pin_dbm")
    # unwrap, then measure every change from the first step
    unwrapped = np.rad2deg(np.unwrap(np.deg2rad(phase)))
    change = unwrapped - unwrapped[0]
    values = [abs(wrap_deg(value)) for value in change[pin <= pin_at]]
    values.append(abs(wrap_deg(interp_at(pin, change, pin_at))))
    return float(max(values))


def p1db_error_db(model_dbm, transistors_dbm):
    values = _vector([model_dbm, transistors_dbm], "p1db")
    return float(abs(values[0] - values[1]))


def drift_db(earlier, later):
    earlier, later = abs(complex(earlier)), abs(complex(later))
    if not (earlier > 0 and later > 0):
        raise ValueError("drift needs two non-zero amplitudes")
    return float(abs(20.0 * np.log10(later / earlier)))


def residual_dbm(t, v, t_start, t_stop, r=50.0):
    """RMS of what is left of v between t_start and t_stop once a quadratic trend is removed,
    as power into r."""
    t, v = _trace(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError("window lies outside the time points")
    # uniform grid, so that dense time points carry no more weight
    grid = np.linspace(t_start, t_stop, 4096)
    samples = np.interp(grid, t, v)
    x = (grid - t_start) / (t_stop - t_start)
    rest = samples - np.polyval(np.polyfit(x, samples, 2), x)
    power = np.mean(rest ** 2) / r
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(power / 1e-3))


def quiet(t, v, t_start, t_stop, floor_dbm=-50.0, numeric_dbm=-100.0, growth_db=1.0):
    """Residual of the later half of a window, and whether it is quiet: below floor_dbm, and no
    more than growth_db above the earlier half unless both lie under the numeric floor."""
    middle = 0.5 * (t_start + t_stop)
    earlier = residual_dbm(t, v, t_start, middle)
    later = residual_dbm(t, v, middle, t_stop)
    growing = later > earlier + growth_db and later > numeric_dbm
    level = max(earlier, later)
    return level, bool(level < floor_dbm and not growing)


def vmax(traces, devices):
    lengths = {np.asarray(trace).shape for trace in traces.values()}
    if len(lengths) > 1:
        raise ValueError("traces differ in length")
    if not devices or not lengths:
        raise ValueError("no devices or no traces")
    zeros = np.zeros(lengths.pop())

    def node(name):
        if name.lower() in GROUND:
            return zeros
        if name not in traces:
            raise KeyError(name)
        return np.asarray(traces[name], dtype=float)

    best = (-1.0, None, None)
    for name, *terminals in devices:
        nodes = dict(zip("dgsb", terminals))
        for first, second in PAIRS:
            # take the worst sample of this terminal pair
            value = float(np.max(np.abs(node(nodes[first]) - node(nodes[second]))))
            if value > best[0]:
                best = (value, name, first + second)
    return best


def step_vmax(t, traces, devices, tstep, steps):
    """The largest terminal-pair voltage of any device in each of steps equal steps of tstep
    from t = 0, as vmax gives it: a list of (volts, device, pair), one a step."""
    t = np.asarray(t, dtype=float)
    if steps < 1 or not tstep > 0 or t.ndim != 1 or t.size < 2:
        raise ValueError("no steps or no time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time points are not finite and rising")
    if abs(t[0]) > 1e-15 or abs(t[-1] - steps * tstep) > 1e-12:
        raise ValueError(f"the run spans {t[0]:.4g} to {t[-1]:.4g} s, not {steps} steps of {tstep:.4g} s")
    values = {}
    for name, trace in traces.items():
        values[name] = np.asarray(trace, dtype=float)
        if values[name].shape != t.shape or not np.all(np.isfinite(values[name])):
            raise ValueError(f"{name} is not a finite value at every time point")
    rows = []
    for step in range(steps):
        # a step's own points, both ends included
        inside = (t >= step * tstep - 1e-15) & (t <= (step + 1) * tstep + 1e-15)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"step {step} holds fewer than two time points")
        rows.append(vmax({name: trace[inside] for name, trace in values.items()}, devices))
    return rows


def first_over(levels, values, limit):
    """The index of the first of rising levels whose value passes limit, or None if none does."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or values.shape != levels.shape:
        raise ValueError("levels and values differ in length or are empty")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values)) and math.isfinite(limit)):
        raise ValueError("a level, a value or the limit is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels do not rise")
    over = np.flatnonzero(values > limit)
    return int(over[0]) if over.size else None


def _window(t, v, t_end, periods, freq):
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if not (freq > 0 and periods >= 1) or t_end - periods / freq < t[0] or t_end > t[-1]:
        raise ValueError("window lies outside the time points")
    return t, v


def window_mean(t, v, t_end, periods, freq):
    t, v = _window(t, v, t_end, periods, freq)
    # average over whole periods on a uniform grid, as the phasor samples them
    count = int(periods) * 64
    grid = t_end - periods / freq + np.arange(count) * (periods / freq) / count
    return float(np.mean(np.interp(grid, t, v)))


def window_min(t, v, t_end, periods, freq):
    t, v = _window(t, v, t_end, periods, freq)
    inside = (t >= t_end - periods / freq) & (t <= t_end)
    return float(np.min(v[inside]))


def steps(t, pav, freq, periods):
    """(level, t_start, t_end) of every plateau of the available power, t_end on a whole period."""
    t = _vector(t, "t")
    level = np.round(_vector(pav, "pav"), 3)
    if t.size != level.size:
        raise ValueError("t and pav differ in length")
    change = np.flatnonzero(np.diff(level) != 0) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change - 1, [t.size - 1]))
    found = []
    for first, last in zip(starts, ends):
        # the few points on a level's edge are no step
        if t[last] - t[first] < 1.0 / freq:
            continue
        # wrdata keeps 8 digits, so a whole period may end a hair past the last point
        t_end = min(np.floor(t[last] * freq + 1e-3) / freq, t[last])
        if round((t_end - t[first]) * freq) < periods:
            raise ValueError(f"step at {level[first]} dBm is shorter than {periods} periods")
        found.append((float(level[first]), float(t[first]), float(t_end)))
    if len(found) < 2:
        raise ValueError("fewer than two power steps")
    return found


def sparam_figures(touchstone_path, f0=3.5e9, band=(3.3e9, 3.8e9), span=(0.1e9, 12e9)):
    import skrf

    if not os.path.isfile(touchstone_path):
        raise FileNotFoundError(touchstone_path)
    try:
        network = skrf.Network(str(touchstone_path))
    except Exception as error:
        raise ValueError(f"unreadable touchstone file: {error}") from error
    if network.nports != 2:
        raise ValueError("need a two-port")
    f = network.f
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    if not (f[0] <= f0 <= f[-1]):
        raise ValueError("f0 lies outside the data")
    in_band = (f >= band[0]) & (f <= band[1])
    in_span = (f >= span[0]) & (f <= span[1])
    if not np.any(in_band) or not np.any(in_span):
        raise ValueError("no points in band or span")
    with np.errstate(divide="ignore"):
        s21_db = 20.0 * np.log10(np.abs(s21))
        s11_db = 20.0 * np.log10(np.abs(s11))
    k, delta = stability(network.s)
    return {
        "s21_db": float(np.interp(f0, f, s21_db)),
        "s11_max_db": float(np.max(s11_db[in_band])),
        "k_min": float(np.min(k[in_span])),
        "delta_max": float(np.max(delta[in_span])),
        "f_k": float(f[in_span][np.argmin(k[in_span])]),
        "f_delta": float(f[in_span][np.argmax(delta[in_span])]),
    }


def stability(s):
    """Rollett's K and |delta| at each frequency of a two-port's S array (points, 2, 2)."""
    s11, s12 = s[:, 0, 0], s[:, 0, 1]
    s21, s22 = s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    return k, delta


def time_average(t, y, start, stop):
    """Time-weighted mean of y over [start, stop], the window's ends interpolated."""
    t, y = _trace(t, y, "y")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("window lies outside the time points")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, grid) / (stop - start))


def distinct_times(data, scale="time"):
    """Drop the points whose time equals the one before, as wrdata's fixed digits can print them."""
    t = _vector(data[scale], scale)
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not sorted")
    keep = np.concatenate(([True], np.diff(t) > 0))
    return {name: np.asarray(values)[keep] for name, values in data.items()}


def read_table(path):
    """An ngspice wrdata file (wr_vecnames) as its lower-case header and a table of floats; a
    missing file, an empty one, or a short, non-numeric or non-finite line fails."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line") from None
        if len(row) != len(header) or not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{number}: unparsed line")
        rows.append(row)
    return header, np.array(rows)


def read_wrdata(path, names):
    header, table = read_table(path)
    result = {}
    for name in names:
        if name.lower() not in header:
            raise KeyError(f"{path}: no column {name}")
        result[name] = table[:, header.index(name.lower())]
    return result
