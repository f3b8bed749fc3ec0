# Spectrum tests

import math

import numpy as np
import pytest

from measure import spectrum

SAMPLES = 64
CYCLES = 31


def tone(amplitudes, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    """A record holding harmonic k of the tone at amplitudes[k - 1]."""
    index = np.arange(samples)
    return sum(amplitude * np.sin(2 * np.pi * order * cycles * index / samples + order * phase)
               for order, amplitude in enumerate(amplitudes, start=1))


def test_second_and_third_harmonics_in_both_orders():
    for second, third in ((1e-3, 1e-4), (1e-4, 1e-3)):
        found = spectrum.figures(0.5 + tone([0.4, second, third]), CYCLES)
        assert found["harmonics_dbc"][2] == pytest.approx(20 * math.log10(second / 0.4), abs=0.01)
        assert found["harmonics_dbc"][3] == pytest.approx(20 * math.log10(third / 0.4), abs=0.01)
        assert found["thd_dbc"] == pytest.approx(10 * math.log10((second ** 2 + third ** 2) / 0.16), abs=0.01)
        assert found["sndr_db"] == pytest.approx(-found["thd_dbc"], abs=0.01)


def test_harmonics_fold_about_nyquist():
    assert spectrum.harmonic_bin(2, CYCLES, SAMPLES) == 2
    assert spectrum.harmonic_bin(3, CYCLES, SAMPLES) == 29
    assert spectrum.harmonic_bin(5, CYCLES, SAMPLES) == 27


def test_a_wrong_bin_or_a_repeating_record_fails():
    record = tone([0.4, 1e-3])
    with pytest.raises(ValueError, match="no tone"):
        spectrum.figures(record, CYCLES - 2)
    with pytest.raises(ValueError, match="coprime"):
        spectrum.figures(tone([0.4, 1e-3], cycles=16), 16)


def test_a_short_garbled_or_pure_record_fails():
    with pytest.raises(ValueError, match="at least 16"):
        spectrum.figures(tone([0.4, 1e-3], cycles=3, samples=8), 3)
    garbled = tone([0.4, 1e-3])
    garbled[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.figures(garbled, CYCLES)
    with pytest.raises(ValueError, match="pure tone|no tone"):
        spectrum.figures(np.zeros(SAMPLES), CYCLES)
