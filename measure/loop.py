# Loop gain by double injection

# Break the loop at one point between the return node y (the side that drives
# the point) and the forward node x (the side that the point drives), and run
# each injection alone:
#   voltage run: series source with V(x) - V(y) = vac, tv = -V(y) / V(x)
#   current run: shunt source into the joined point, with I(x) and I(y) the
#     branch currents leaving it into the forward and return sides, ti = I(y) / I(x)

import numpy as np


def _complex(name, values):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size < 1:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    return values


def ratios(v_forward, v_return, i_forward, i_return):
    v_forward = _complex("v_forward", v_forward)
    i_forward = _complex("i_forward", i_forward)
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise ValueError("forward voltage or current is zero at some frequency")
    tv = -_complex("v_return", v_return) / v_forward
    ti = _complex("i_return", i_return) / i_forward
    return tv, ti


def loop_gain(tv, ti):
    tv = _complex("tv", tv)
    ti = _complex("ti", ti)
    if tv.shape != ti.shape:
        raise ValueError(f"tv {tv.shape} and ti {ti.shape} do not match")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("tv + ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = _complex("loop", loop)

    # check the sweep
    if frequency.shape != loop.shape:
        raise ValueError(f"frequency {frequency.shape} and loop {loop.shape} do not match")
    if frequency.size < 2:
        raise ValueError("a loop sweep needs at least two points")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    if np.any(loop == 0):
        raise ValueError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise ValueError(f"|loop| starts at {magnitude_db[0]:.2f} dB, not above 0 dB")

    # unwrap phase from the first point
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # find every 0 dB crossing
    above = magnitude_db > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise ValueError("|loop| never crosses 1 within the sweep")

    # interpolate each crossing on log frequency
    log_frequency = np.log10(frequency)
    margins = []
    for index in edges:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, 10.0**crossing))
    return min(margins, key=lambda margin: margin[0])
