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


def test_model_record_known_tone_and_noise():
    print("spectrum: 497 cycles in 1024 samples with a third harmonic and white noise")
    index = np.arange(1024)
    generator = np.random.default_rng(497)
    record = (0.4 * np.sin(2 * np.pi * 497 * index / 1024) + 4e-5 * np.sin(2 * np.pi * 3 * 497 * index / 1024)
              + generator.normal(0, 100e-6, 1024))
    found = spectrum.figures(record, 497)
    assert found["harmonics_dbc"][3] == pytest.approx(-80.0, abs=1.0)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(0.08 / (1e-8 + 8e-10)), abs=0.5)


def test_a_tone_half_a_bin_off_shows_its_leakage():
    index = np.arange(1024)
    clean = 0.4 * np.sin(2 * np.pi * 497 * index / 1024) + 1e-5 * np.sin(2 * np.pi * 2 * 497 * index / 1024)
    leaking = 0.4 * np.sin(2 * np.pi * 497.5 * index / 1024) + 1e-5 * np.sin(2 * np.pi * 2 * 497 * index / 1024)
    assert spectrum.figures(clean, 497)["sndr_db"] > 85
    assert spectrum.figures(leaking, 497)["sndr_db"] < 40


def test_white_noise_fills_the_harmonic_bins():
    print("spectrum: pure tone with 100 uV rms of white noise, 64 records of 1024 samples")
    index = np.arange(1024)
    generator = np.random.default_rng(1848)
    pure = 0.4 * np.sin(2 * np.pi * 497 * index / 1024 + 0.1)
    distortion, sndr = [], []
    for _ in range(64):
        found = spectrum.figures(pure + generator.normal(0, 100e-6, index.size), 497)
        distortion.append(10 ** (found["thd_dbc"] / 10))
        sndr.append(found["sndr_db"])

    # Six harmonic bins of noise, each 2 sigma^2 / N against the tone's A^2 / 2
    floor = 6 * 2 * 100e-6 ** 2 / 1024 / (0.4 ** 2 / 2)
    assert 10 * math.log10(np.mean(distortion)) == pytest.approx(10 * math.log10(floor), abs=0.5)
    assert np.mean(sndr) == pytest.approx(10 * math.log10(0.08 / 100e-6 ** 2), abs=0.2)


def quiet_and_noisy(third=10 ** (-98 / 20) * 0.4, sigma=100e-6, seed=497):
    index = np.arange(1024)
    quiet = 0.4 * np.sin(2 * np.pi * 497 * index / 1024 + 0.1) + third * np.sin(2 * np.pi * 3 * 497 * index / 1024)
    return quiet, quiet + np.random.default_rng(seed).normal(0, sigma, index.size)


def test_tone_figures_take_distortion_without_noise_and_sndr_with_it():
    print("spectrum: third harmonic at -98 dBc, once quiet and once with 100 uV rms of noise")
    quiet, noisy = quiet_and_noisy()
    found = spectrum.tone_figures(quiet, noisy, 497)
    assert found["thd_dbc"] == pytest.approx(-98.0, abs=0.01)
    assert found["harmonics_dbc"][3] == pytest.approx(-98.0, abs=0.01)
    assert found["harmonics_dbc"][2] < -200
    assert found["thd_noisy_dbc"] > -93
    assert found["sndr_db"] == pytest.approx(spectrum.figures(noisy, 497)["sndr_db"], abs=1e-9)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(0.08 / 100e-6 ** 2), abs=0.5)


def test_tone_figures_reject_swapped_unequal_or_garbled_records():
    quiet, noisy = quiet_and_noisy()
    with pytest.raises(ValueError, match="records are swapped"):
        spectrum.tone_figures(noisy, quiet, 497)
    with pytest.raises(ValueError, match="tones of the two records differ"):
        spectrum.tone_figures(quiet, 0.9 * noisy, 497)
    with pytest.raises(ValueError, match="samples"):
        spectrum.tone_figures(quiet, np.concatenate((noisy, noisy[:3])), 497)
    garbled = noisy.copy()
    garbled[100] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.tone_figures(quiet, garbled, 497)



def test_tone_figures_take_a_hard_clip_with_noise():
    # A clip at 60 percent of the peak; noise through it can lower the distortion slightly
    print("spectrum: tone clipped at 60 percent, once quiet and once with 100 uV rms of noise")
    index = np.arange(1024)
    tone = 0.4 * np.sin(2 * np.pi * 497 * index / 1024 + 0.1)
    noisy_input = tone + np.random.default_rng(1024).normal(0, 100e-6, index.size)
    quiet, noisy = np.clip(tone, -0.24, 0.24), np.clip(noisy_input, -0.24, 0.24)
    found = spectrum.tone_figures(quiet, noisy, 497)
    assert found["thd_dbc"] == pytest.approx(spectrum.figures(quiet, 497)["thd_dbc"], abs=1e-9)
    assert -30 < found["thd_dbc"] < -10
    assert abs(found["sndr_db"] - spectrum.figures(quiet, 497)["sndr_db"]) < 0.5

