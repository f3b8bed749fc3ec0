# Noise integration and kT/C figures

import math

import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius

TAIL_FRACTION = 0.01


def _kelvin(celsius):
    kelvin = celsius + zero_Celsius
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {celsius} C is not physical")
    return kelvin


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")


def _power_between(frequency, power, start, stop):
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    values = np.interp(grid, frequency, power)
    return float(np.trapezoid(values, grid))


def integrate(frequency, density, f_low=1e3):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # check the sweep
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError(f"frequency {frequency.shape} and density {density.shape} do not match")
    if frequency.size < 2:
        raise ValueError("a noise sweep needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise sweep holds non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if frequency[0] > f_low:
        raise ValueError(f"sweep starts at {frequency[0]:g} Hz, above f_low = {f_low:g} Hz")
    top = frequency[-1]
    if top < 10 * f_low:
        raise ValueError(f"sweep ends at {top:g} Hz, less than a decade above {f_low:g} Hz")

    # integrate the power density
    power = density**2
    total = _power_between(frequency, power, f_low, top)
    if total <= 0:
        raise ValueError("integrated noise power is zero")

    # reject a sweep cut before roll-off
    tail = _power_between(frequency, power, top / 10, top)
    if tail > TAIL_FRACTION * total:
        raise ValueError(
            f"last decade below {top:g} Hz holds {100 * tail / total:.2f} % of the noise "
            f"power; extend the sweep until the density has rolled off"
        )
    return math.sqrt(total)


def ktc_rms(capacitance, celsius):
    _positive("capacitance", capacitance)
    return math.sqrt(BOLTZMANN * _kelvin(celsius) / capacitance)


def sampled_input_rms(cs, cf, cp, celsius):
    _positive("cs", cs)
    for name, value in (("cf", cf), ("cp", cp)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be non-negative and finite, got {value}")
    return math.sqrt(2 * BOLTZMANN * _kelvin(celsius) * (cs + cf + cp)) / cs


def combine(*rms):
    if not rms:
        raise ValueError("combine() needs at least one term")
    values = np.asarray(rms, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"rms terms must be non-negative finite scalars, got {rms}")
    return float(math.sqrt(np.sum(values**2)))
