# Spectra of coherent records

import math

import numpy as np

SWAP_MARGIN_DB = 0.5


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


def tone_figures(quiet, noisy, cycles, harmonics=7):
    """THD and harmonics of the record without noise, SNDR and THD of the record with it.

    The harmonics of a clean sample-and-hold lie near the noise floor, so a THD
    taken with noise reads the floor in its bins and moves either way with the seed.
    """
    if len(quiet) != len(noisy):
        raise ValueError(f"the records hold {len(quiet)} and {len(noisy)} samples")
    clean = figures(quiet, cycles, harmonics)
    rough = figures(noisy, cycles, harmonics)

    # Check that both records hold one tone and that the noisy one is not the cleaner
    # Noise passed through a hard nonlinearity can lower the distortion a little,
    # so the SNDRs are compared with a margin rather than the powers exactly.
    quiet_power, noisy_power = power_spectrum(quiet, cycles), power_spectrum(noisy, cycles)
    tone_ratio = noisy_power[cycles] / quiet_power[cycles]
    if abs(10 * math.log10(tone_ratio)) > 0.1:
        raise ValueError(f"the tones of the two records differ by {10 * math.log10(tone_ratio):.3f} dB")
    if clean["sndr_db"] < rough["sndr_db"] - SWAP_MARGIN_DB:
        raise ValueError(f"the record with noise is the cleaner one ({rough['sndr_db']:.2f} dB SNDR "
                         f"against {clean['sndr_db']:.2f} dB without noise), so the records are swapped")

    return {
        "thd_dbc": clean["thd_dbc"],
        "harmonics_dbc": clean["harmonics_dbc"],
        "sndr_db": rough["sndr_db"],
        "thd_noisy_dbc": rough["thd_dbc"],
    }
