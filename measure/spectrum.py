# Spectra of coherent records

import math

import numpy as np


def harmonic_bin(order, cycles, samples):
    """The bin of a harmonic after folding about Nyquist."""
    folded = (order * cycles) % samples
    return min(folded, samples - folded)


def check_coherent(record, cycles):
    """A record of whole tone cycles, with no window needed."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ValueError(f"a spectrum needs at least 16 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds non-finite values")
    if not 0 < cycles < values.size / 2:
        raise ValueError(f"{cycles} cycles in {values.size} samples is not below Nyquist")
    if math.gcd(int(cycles), values.size) != 1:
        raise ValueError(f"{cycles} cycles in {values.size} samples repeat the same codes; choose a coprime count")
    return values


def power_spectrum(record, cycles):
    """Power of each bin up to Nyquist, with the mean removed."""
    values = check_coherent(record, cycles)
    spectrum = np.fft.rfft(values - values.mean()) / values.size
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if values.size % 2 == 0:
        power[-1] /= 2
    return power


def figures(record, cycles, harmonics=7):
    """THD and SNDR in dB of a coherent record, and the power of each harmonic against the tone."""
    power = power_spectrum(record, cycles)
    samples = len(record)
    tone = power[cycles]
    if tone <= 0 or tone < 100 * (power.sum() - tone) / max(len(power) - 2, 1):
        raise ValueError(f"bin {cycles} holds no tone above the rest of the record")
    bins = {}
    for order in range(2, harmonics + 1):
        index = harmonic_bin(order, cycles, samples)
        if index in (0, cycles) or index in bins.values():
            raise ValueError(f"harmonic {order} folds onto bin {index}, which is already used")
        bins[order] = index
    distortion = sum(power[index] for index in bins.values())
    rest = power.sum() - tone
    if distortion <= 0 or rest <= 0:
        raise ValueError("the record holds a pure tone, so THD and SNDR are undefined")
    return {
        "thd_dbc": 10 * math.log10(distortion / tone),
        "sndr_db": 10 * math.log10(tone / rest),
        "harmonics_dbc": {order: 10 * math.log10(max(power[index], 1e-300) / tone) for order, index in bins.items()},
    }
