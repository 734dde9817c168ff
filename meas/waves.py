"""Edges, periods, duty and phase from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def _checked(t, y):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and value must be 1-D arrays of the same length, two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, y


def crossings(t, y, level, rising=True):
    """Times where y crosses level, interpolated linearly between samples."""
    t, y = _checked(t, y)
    above = y >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def periods(t, y, level, last=None):
    edges = crossings(t, y, level, rising=True)
    if last is not None:
        edges = edges[-(last + 1):]
    if len(edges) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:g}")
    return np.diff(edges)


def frequency(t, y, level, last=None):
    """Mean frequency over the last `last` whole periods (all of them by default)."""
    edges = crossings(t, y, level, rising=True)
    if last is not None:
        edges = edges[-(last + 1):]
    if len(edges) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:g}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, y, level, last=None):
    """High time over period, in percent, averaged over whole periods."""
    up = crossings(t, y, level, rising=True)
    down = crossings(t, y, level, rising=False)
    if last is not None:
        up = up[-(last + 1):]
    if len(up) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:g}")
    high = []
    for start, stop in zip(up[:-1], up[1:]):
        fall = down[(down > start) & (down < stop)]
        if len(fall) != 1:
            raise MeasureError("no single falling edge inside a period")
        high.append(fall[0] - start)
    return 100.0 * float(np.sum(high)) / (up[-1] - up[0])


def phase_steps(edges, period):
    """Phase of each edge train after the first, in degrees from 0 to 360, against the first.

    edges is a list of rising-edge arrays, one per output, in the order they should fire.
    Each step is measured from the first train's edges and averaged over its periods.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    reference = np.asarray(edges[0], dtype=float)
    if len(reference) < 2:
        raise MeasureError("the reference output has fewer than two edges")
    found = []
    for train in edges[1:]:
        train = np.asarray(train, dtype=float)
        lags = []
        for start in reference:
            later = train[train >= start]
            if len(later) and later[0] - start < period:
                lags.append(later[0] - start)
        if not lags:
            raise MeasureError("an output has no edge within a period of the reference")
        found.append(360.0 * float(np.mean(lags)) / period)
    return found


def quadrature_error(edges, period):
    """Worst departure from 90-degree steps, in degrees, for outputs meant to fire in order 0, 90, 180, 270."""
    steps = phase_steps(edges, period)
    return max(abs(step - 90.0 * (number + 1)) for number, step in enumerate(steps))


def settle_time(t, y, final, tolerance, start=None):
    """Time from start until y last leaves final +/- tolerance; inf if it never settles."""
    t, y = _checked(t, y)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    begin = t[0] if start is None else start
    outside = np.nonzero((t >= begin) & (np.abs(y - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return float("inf")
    return float(t[last + 1] - begin)


def average(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on the samples inside."""
    t, y = _checked(t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def window(t, y, start, stop):
    t, y = _checked(t, y)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} holds fewer than two samples")
    return t[inside], y[inside]


def amplitude(t, y, start, stop):
    """Half the peak-to-peak value inside the window."""
    _, part = window(t, y, start, stop)
    return 0.5 * float(part.max() - part.min())


def lag(t, reference, y, f, start, stop):
    """Phase lag of y's fundamental at f behind reference's, in degrees from 0 to 360.

    Both are taken over the whole cycles of f that fit between start and stop.
    """
    if f <= 0:
        raise MeasureError("frequency must be positive")
    cycles = int(np.floor((stop - start) * f))
    if cycles < 1:
        raise MeasureError(f"the window {start:g} to {stop:g} holds no whole cycle of {f:g} Hz")
    stop = start + cycles / f
    tw, a = window(t, reference, start, stop)
    _, b = window(t, y, start, stop)
    kernel = np.exp(-2j * np.pi * f * tw)
    ref = np.trapezoid(a * kernel, tw)
    sig = np.trapezoid(b * kernel, tw)
    if abs(ref) == 0 or abs(sig) == 0:
        raise MeasureError("a waveform has no component at the frequency asked for")
    return float(np.degrees(np.angle(ref / sig)) % 360.0)
