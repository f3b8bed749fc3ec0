# Noise integration tests

import math

import numpy as np
import pytest

from spice import run_deck

from measure import noise, wrdata

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15




def rc_density(frequency, resistance, capacitance):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * KELVIN_27C * resistance / (1 + (frequency / corner) ** 2))


def rc_band_rms(resistance, capacitance, f_low, f_high):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * KELVIN_27C * resistance * corner
    return math.sqrt(power * (math.atan(f_high / corner) - math.atan(f_low / corner)))


SWEEP = np.logspace(0, 12, 1201)


@pytest.fixture(scope="module")
def rc_spectra(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_noise")
    run_deck("rc_noise.spice", folder)
    return {
        capacitance: wrdata.read(folder / f"rc_noise_{label}.txt")
        for capacitance, label in ((1e-12, "1p"), (0.25e-12, "250f"), (4e-12, "4p"))
    }


@pytest.mark.parametrize(
    "capacitance, expected", [(1e-12, 64.37e-6), (0.25e-12, 128.7e-6), (4e-12, 32.19e-6)]
)
def test_ngspice_rc_matches_ktc(rc_spectra, capacitance, expected):
    frequency, density = wrdata.need(rc_spectra[capacitance], "frequency", "onoise_spectrum")
    rms = noise.integrate(frequency, density)
    print(f"ngspice RC 10k on {capacitance * 1e12:g} pF: {rms * 1e6:.4f} uV rms")
    assert rms == pytest.approx(expected, rel=5e-4)
    assert rms == pytest.approx(rc_band_rms(10e3, capacitance, 1e3, 1e12), rel=2e-4)


@pytest.mark.parametrize("capacitance", [1e-12, 0.25e-12, 4e-12])
def test_ngspice_rc_cut_at_10mhz_rejected(rc_spectra, capacitance):
    frequency, density = wrdata.need(rc_spectra[capacitance], "frequency", "onoise_spectrum")
    cut = frequency <= 10e6
    assert frequency[cut][-1] == pytest.approx(10e6)
    with pytest.raises(ValueError, match="rolled off"):
        noise.integrate(frequency[cut], density[cut])


@pytest.mark.parametrize(
    "capacitance, expected", [(1e-12, 64.37e-6), (0.25e-12, 128.7e-6), (4e-12, 32.19e-6)]
)
def test_analytic_rc_matches_ktc(capacitance, expected):
    rms = noise.integrate(SWEEP, rc_density(SWEEP, 10e3, capacitance))
    assert rms == pytest.approx(expected, rel=5e-4)
    assert rms == pytest.approx(rc_band_rms(10e3, capacitance, 1e3, 1e12), rel=2e-4)


def test_resistor_drops_out():
    low = noise.integrate(SWEEP, rc_density(SWEEP, 1e3, 1e-12), f_low=1.0)
    high = noise.integrate(SWEEP, rc_density(SWEEP, 100e3, 1e-12), f_low=1.0)
    assert low == pytest.approx(high, rel=5e-4)
    assert low == pytest.approx(noise.ktc_rms(1e-12, 27), rel=5e-4)


def test_piecewise_linear_power_is_exact():
    # Trapezoid on the power density is exact for a piecewise-linear power density.
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6])
    power = np.array([4.0, 4.0, 4.0, 2.0, 0.0, 0.0, 0.0])
    density = np.sqrt(power)
    assert noise.integrate(frequency, density, f_low=50.0) == pytest.approx(math.sqrt(11900.0))
    assert noise.integrate(frequency, density, f_low=100.0) == pytest.approx(math.sqrt(11700.0))
    assert noise.integrate(frequency, density, f_low=1e3) == pytest.approx(math.sqrt(9000.0))
    assert noise.integrate(frequency, density, f_low=550.0) == pytest.approx(math.sqrt(10125.0))


@pytest.mark.parametrize(
    "frequency, density, message",
    [
        ([2e3, 1e4, 1e5, 1e6], [1, 1, 0, 0], "above f_low"),
        ([1e2, 1e3, 1e3, 1e5, 1e6], [1, 1, 1, 0, 0], "strictly increasing"),
        ([1e2, 1e4, 1e3, 1e5, 1e6], [1, 1, 1, 0, 0], "strictly increasing"),
        ([1e2, 1e3, 1e4, 1e5, 1e6], [1, -1, 1, 0, 0], "negative"),
        ([1e2, 1e3, 1e4, 1e5, 1e6], [1, np.nan, 1, 0, 0], "non-finite"),
        ([1e2, 1e3, 1e4, 1e5, 1e6], [1, np.inf, 1, 0, 0], "non-finite"),
        ([1e2, 1e3, 5e3, 8e3], [1, 1, 0, 0], "less than a decade"),
        ([1e2, 1e3, 1e4, 1e5, 1e6], [1, 1, 1, 1, 1], "rolled off"),
        ([1e2, 1e3, 1e4, 1e5, 1e6], [0, 0, 0, 0, 0], "zero"),
        ([1e2, 1e3, 1e4], [1, 1], "do not match"),
        ([1e2], [1], "two points"),
        ([], [], "two points"),
    ],
    ids=[
        "starts-above",
        "repeated",
        "decreasing",
        "negative",
        "nan",
        "inf",
        "short",
        "flat-to-top",
        "all-zero",
        "lengths",
        "one-point",
        "empty",
    ],
)
def test_integrate_rejects(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise.integrate(np.array(frequency, dtype=float), np.array(density, dtype=float))


def test_ktc_rms():
    assert noise.ktc_rms(1e-12, 27) == pytest.approx(64.374e-6, rel=1e-4)
    assert noise.ktc_rms(4e-12, 27) == pytest.approx(32.187e-6, rel=1e-4)
    assert noise.ktc_rms(1e-12, 125) == pytest.approx(math.sqrt(BOLTZMANN * 398.15 / 1e-12))
    assert noise.ktc_rms(1e-12, -40) == pytest.approx(math.sqrt(BOLTZMANN * 233.15 / 1e-12))
    for capacitance, celsius in ((0.0, 27), (-1e-12, 27), (1e-12, -300), (math.nan, 27)):
        with pytest.raises(ValueError):
            noise.ktc_rms(capacitance, celsius)


def test_sampled_input_rms():
    kt = BOLTZMANN * KELVIN_27C
    assert noise.sampled_input_rms(1e-12, 0.0, 0.0, 27) == pytest.approx(math.sqrt(2 * kt / 1e-12))
    assert noise.sampled_input_rms(2e-12, 1e-12, 0.5e-12, 27) == pytest.approx(
        math.sqrt(2 * kt * 3.5e-12) / 2e-12
    )
    # swap cs and cf to check which one divides
    assert noise.sampled_input_rms(1e-12, 2e-12, 0.0, 27) == pytest.approx(
        math.sqrt(2 * kt * 3e-12) / 1e-12
    )
    assert noise.sampled_input_rms(2e-12, 1e-12, 0.0, 27) == pytest.approx(
        math.sqrt(2 * kt * 3e-12) / 2e-12
    )
    for arguments in ((0.0, 1e-12, 0.0, 27), (1e-12, -1e-12, 0.0, 27), (1e-12, 0.0, math.nan, 27)):
        with pytest.raises(ValueError):
            noise.sampled_input_rms(*arguments)


def test_combine():
    assert noise.combine(3e-6, 4e-6) == pytest.approx(5e-6)
    assert noise.combine(4e-6, 3e-6) == pytest.approx(5e-6)
    assert noise.combine(1e-6, 2e-6, 2e-6) == pytest.approx(3e-6)
    assert noise.combine(7e-6) == pytest.approx(7e-6)
    for terms in ((), (1e-6, -1e-6), (1e-6, math.nan), (1e-6, math.inf)):
        with pytest.raises(ValueError):
            noise.combine(*terms)
