# Clocked waveform helpers

import numpy as np


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time {time.shape} and signal {signal.shape} do not match")
    if time.size < 2:
        raise ValueError("a record needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, signal


def crossings(time, signal, level, rising=True):
    time, signal = _record(time, signal)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    time, signal = _record(time, signal)
    points = np.asarray(instants, dtype=float)
    if points.size == 0:
        raise ValueError("no instants given")
    if not np.all(np.isfinite(points)):
        raise ValueError("instants hold non-finite values")
    if np.any(points < time[0]) or np.any(points > time[-1]):
        raise ValueError(
            f"instants span {points.min():g} to {points.max():g} s, "
            f"outside the record {time[0]:g} to {time[-1]:g} s"
        )
    values = np.interp(points, time, signal)
    return float(values) if points.ndim == 0 else values


def held(time, clock, signal, level, before):
    time, clock = _record(time, clock)
    if not np.isfinite(before) or before < 0:
        raise ValueError(f"before must be a non-negative time, got {before}")
    edges = crossings(time, clock, level, rising=True)
    if edges.size == 0:
        raise ValueError(f"clock never rises through {level:g}")
    return np.atleast_1d(value_at(time, signal, edges - before))


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values given")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold non-finite entries")
    return float(values[np.argmax(np.abs(values))])


def last_exit(times, values, target, band):
    times, values = _record(times, values)
    if not np.isfinite(band) or band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    error = values - target
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"final value {values[-1]:g} is outside {target:g} +/- {band:g}")

    # interpolate to the band edge it re-enters through
    edge = target + band if error[last] > 0 else target - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def average(time, signal, t0, t1):
    time, signal = _record(time, signal)
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise ValueError(
            f"window {t0:g} to {t1:g} s is empty or outside the record {time[0]:g} to {time[-1]:g} s"
        )
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (t1 - t0))
