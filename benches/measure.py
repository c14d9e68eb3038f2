import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the asked figure."""


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value records differ in shape or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors that share one scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    # wrdata repeats the scale before every vector
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


# FOURIER

def fourier_phasor(t, v, frequency, cycles, end=None, points_per_cycle=64):
    """Complex amplitude at `frequency` over whole cycles ending at `end`."""
    t, v = _record(t, v)
    end = t[-1] if end is None else float(end)
    start = end - cycles / frequency
    if cycles < 1 or start < t[0] - 1e-18 or end > t[-1] + 1e-18:
        raise MeasureError("record is shorter than the cycles asked for")
    count = int(round(cycles * points_per_cycle))
    grid = start + (np.arange(count) + 0.5) * (end - start) / count
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * math.pi * frequency * grid))


def fourier_amplitude(t, v, frequency, cycles, end=None):
    return abs(fourier_phasor(t, v, frequency, cycles, end))


def power_dbm(amplitude, resistance=50.0):
    if amplitude <= 0:
        raise MeasureError("amplitude must be positive")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def mean_over(t, v, start, end):
    """Time average of a record between two instants."""
    t, v = _record(t, v)
    if start < t[0] or end > t[-1] or end <= start:
        raise MeasureError("window lies outside the record")
    grid = np.linspace(start, end, 4001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (end - start))


# STABILITY

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu at each frequency."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise MeasureError("S-parameter records differ in length or are empty")
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    if not np.all(np.isfinite(mu)):
        raise MeasureError("mu is not finite")
    return mu


# STEP RESPONSE

def settling_remainder(first, middle, last):
    """What is left of an exponential approach, from three equally spaced window means.

    Aitken's estimate: the steps shrink by a constant factor, so the remainder after
    the last window is the last step times that factor over one less it. Steps that
    shrink slowly or not at all, as with a drift or noise, count as three more of the
    last step, where the estimate would otherwise run away.
    """
    step, next_step = middle - first, last - middle
    if step * next_step <= 0:
        return 3 * next_step
    factor = next_step / step
    if factor >= 0.75:
        return 3 * next_step
    return next_step * factor / (1 - factor)


def crossing_time(t, v, level, rising, after=None):
    """First time after `after` where v crosses `level` in the given direction."""
    t, v = _record(t, v)
    first = 0 if after is None else int(np.searchsorted(t, after))
    for k in range(max(first, 1), t.size):
        below, above = v[k - 1] < level, v[k] >= level
        if (rising and below and above) or (not rising and not below and not above):
            fraction = (level - v[k - 1]) / (v[k] - v[k - 1])
            return t[k - 1] + fraction * (t[k] - t[k - 1])
    raise MeasureError(f"record never crosses {level:g}")


def rise_time(t, v, start, end, after=None):
    """10-90% time of a step from level `start` to level `end` (either direction)."""
    if start == end:
        raise MeasureError("step has no height")
    rising = end > start
    low = crossing_time(t, v, start + 0.1 * (end - start), rising, after)
    high = crossing_time(t, v, start + 0.9 * (end - start), rising, low)
    return high - low


def residue_db(step, ripple_peak_to_peak):
    """Step over half the peak-to-peak ripple, in dB."""
    if step <= 0 or ripple_peak_to_peak <= 0:
        raise MeasureError("step and ripple must be positive")
    return 20 * math.log10(step / (ripple_peak_to_peak / 2))


# DETECTOR LAW

def law_error_db(powers, deltas):
    """Largest departure from square law, referred to the lowest level, with its sign.

    A positive value means the detector gives more than square law.
    """
    powers = np.asarray(powers, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    if powers.shape != deltas.shape or powers.size < 2:
        raise MeasureError("power and output records differ in length or are too short")
    if np.any(powers <= 0) or np.any(deltas <= 0) or not np.all(np.isfinite(deltas)):
        raise MeasureError("every level and detected change must be positive")
    reference = np.argmin(powers)
    errors = 10 * np.log10(deltas / powers * powers[reference] / deltas[reference])
    return float(errors[np.argmax(abs(errors))])


# EYE

def step_min(levels, samples, highs=None):
    """Worst opening between adjacent levels.

    `levels` holds the transmitted level (0 to 3) of each symbol and `samples`
    the detected value at its sampling instant. Where the sampled value can lie
    anywhere in a ripple, `samples` holds each symbol's lowest value and `highs`
    its highest. Returns the opening and the lower level of the pair where it occurs.
    """
    levels = np.asarray(levels, dtype=int)
    lows = np.asarray(samples, dtype=float)
    highs = lows if highs is None else np.asarray(highs, dtype=float)
    if levels.shape != lows.shape or levels.shape != highs.shape or levels.size == 0:
        raise MeasureError("levels and samples differ in length or are empty")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise MeasureError("a sample is not finite")
    if np.any(highs < lows):
        raise MeasureError("a symbol's highest value lies below its lowest")
    worst = None
    for lower in range(3):
        low = highs[levels == lower]
        high = lows[levels == lower + 1]
        if low.size == 0 or high.size == 0:
            raise MeasureError(f"no symbol at level {lower if low.size == 0 else lower + 1}")
        opening = high.min() - low.max()
        if worst is None or opening < worst[0]:
            worst = (float(opening), lower)
    return worst


def extremes_around(t, v, centres, width, points=64):
    """Lowest and highest value of a record within width/2 of each centre."""
    t, v = _record(t, v)
    centres = np.asarray(centres, dtype=float)
    if width <= 0 or np.any(centres - width / 2 < t[0]) or np.any(centres + width / 2 > t[-1]):
        raise MeasureError("a sampling window lies outside the record")
    offsets = np.linspace(-width / 2, width / 2, points)
    values = np.interp(centres[:, None] + offsets[None, :], t, v)
    return values.min(axis=1), values.max(axis=1)


# LEVEL SPACING

def spacing_ratio(amplitudes):
    """Smallest of the three steps over one third of the 00-to-11 span.

    `amplitudes` are the output amplitudes of codes 00, 01, 10 and 11.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (4,) or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("four finite amplitudes are needed")
    span = amplitudes[3] - amplitudes[0]
    if span <= 0:
        raise MeasureError("code 11 is not above code 00")
    return float(np.min(np.diff(amplitudes)) / (span / 3))
