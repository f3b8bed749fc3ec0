# Loop gain tests

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from spice import run_deck

from measure import loop, wrdata


# Gain and poles of loop_two_pole.spice, the second pole formed across the break point
DC_GAIN = 1000 / (1 + 25e3 / 100e3)
POLE_1 = 1 / (1e6 * 20e-12)
POLE_2 = (1 + 25e3 / 100e3) / (25e3 * (0.5e-12 + 0.5e-12))




def two_pole(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return DC_GAIN / ((1 + s / POLE_1) * (1 + s / POLE_2))


def analytic_margin():
    def excess_db(omega):
        return 20 * math.log10(DC_GAIN) - 10 * math.log10(
            (1 + (omega / POLE_1) ** 2) * (1 + (omega / POLE_2) ** 2)
        )

    omega = brentq(excess_db, POLE_1, 100 * POLE_2, xtol=1e-3)
    margin = 180 - math.degrees(math.atan(omega / POLE_1) + math.atan(omega / POLE_2))
    return margin, omega / (2 * math.pi)


@pytest.fixture(scope="module")
def injections(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    run_deck("loop_two_pole.spice", folder)
    voltage = wrdata.read(folder / "loop_voltage.txt")
    current = wrdata.read(folder / "loop_current.txt")
    frequency = wrdata.need(voltage, "frequency")
    assert np.array_equal(frequency, wrdata.need(current, "frequency"))
    tv, ti = loop.ratios(
        wrdata.need_complex(voltage, "vx"),
        wrdata.need_complex(voltage, "vy"),
        wrdata.need_complex(current, "ix"),
        wrdata.need_complex(current, "iy"),
    )
    return frequency, tv, ti


def test_ngspice_double_injection_matches_two_pole(injections):
    frequency, tv, ti = injections
    gain = loop.loop_gain(tv, ti)
    assert np.allclose(gain, two_pole(frequency), rtol=5e-3, atol=1e-9)

    expected_margin, expected_unity = analytic_margin()
    margin, unity = loop.phase_margin(frequency, gain)
    print(f"double injection: {margin:.2f} deg at {unity / 1e6:.3f} MHz")
    print(f"analytic:         {expected_margin:.2f} deg at {expected_unity / 1e6:.3f} MHz")
    assert abs(margin - expected_margin) < 1.0
    assert unity == pytest.approx(expected_unity, rel=1e-2)


def test_ngspice_break_point_is_loaded(injections):
    # Voltage injection alone must be off by more than the tolerance, or the deck proves nothing.
    frequency, tv, ti = injections
    expected_margin, _ = analytic_margin()
    assert abs(loop.phase_margin(frequency, tv)[0] - expected_margin) > 5.0
    assert abs(loop.phase_margin(frequency, ti)[0] - expected_margin) > 5.0


def test_loop_gain_algebra():
    # Amplifier A with output impedance Zo driving input impedance Zin:
    # tv = A + Zo/Zin, ti = (1 + A) Zin/Zo, true loop gain A Zin / (Zin + Zo).
    gain = np.array([1000.0, 50 - 20j, -3 + 4j])
    ratio = np.array([0.25, 0.1 + 0.3j, 2.0])
    tv = gain + ratio
    ti = (1 + gain) / ratio
    expected = gain / (1 + ratio)
    assert np.allclose(loop.loop_gain(tv, ti), expected, rtol=1e-12)
    assert np.allclose(loop.loop_gain(ti, tv), expected, rtol=1e-12)
    assert loop.loop_gain([10.0], [1e12])[0] == pytest.approx(10.0, rel=1e-9)


def test_ratios_signs():
    tv, ti = loop.ratios([0.01], [-1.0], [0.2], [0.8])
    assert tv[0] == pytest.approx(100.0)
    assert ti[0] == pytest.approx(4.0)


@pytest.mark.parametrize(
    "tv, ti",
    [([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 1.0]), ([], []), ([-1.0], [-1.0])],
    ids=["lengths", "nan", "empty", "singular"],
)
def test_loop_gain_rejects(tv, ti):
    with pytest.raises(ValueError):
        loop.loop_gain(tv, ti)


def test_integrator_margin():
    frequency = np.logspace(3, 9, 601)
    gain = 1e6 / (1j * frequency)
    margin, unity = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(90.0, abs=1e-6)
    assert unity == pytest.approx(1e6, rel=1e-6)


def test_analytic_two_pole_margin():
    frequency = np.logspace(0, 10, 1001)
    expected_margin, expected_unity = analytic_margin()
    margin, unity = loop.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def shaped_loop(frequency, points):
    # Build a loop from (frequency, dB, degrees) corners, linear on log frequency.
    corners = np.log10([point[0] for point in points])
    magnitude_db = np.interp(np.log10(frequency), corners, [point[1] for point in points])
    phase = np.interp(np.log10(frequency), corners, [point[2] for point in points])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize(
    "first_phase, last_phase, expected_margin, expected_unity",
    [(-100.0, -150.0, 30.0, 1e7), (-150.0, -100.0, 30.0, 1e5)],
    ids=["worst-last", "worst-first"],
)
def test_several_crossings_give_worst(first_phase, last_phase, expected_margin, expected_unity):
    frequency = np.logspace(2, 9, 701)
    # Down through 0 dB at 100 kHz, back up at 1 MHz, down again at 10 MHz.
    points = [
        (1e2, 40.0, -90.0),
        (1e5, 0.0, first_phase),
        (3e5, -10.0, -120.0),
        (1e6, 0.0, -120.0),
        (3e6, 10.0, -120.0),
        (1e7, 0.0, last_phase),
        (1e9, -40.0, -180.0),
    ]
    margin, unity = loop.phase_margin(frequency, shaped_loop(frequency, points))
    assert margin == pytest.approx(expected_margin, abs=1e-6)
    assert unity == pytest.approx(expected_unity, rel=1e-6)


def test_phase_wraps_past_180():
    frequency = np.logspace(2, 9, 701)
    points = [(1e2, 40.0, -90.0), (1e6, 0.0, -200.0), (1e9, -40.0, -300.0)]
    margin, unity = loop.phase_margin(frequency, shaped_loop(frequency, points))
    assert margin == pytest.approx(-20.0, abs=1e-6)
    assert unity == pytest.approx(1e6, rel=1e-6)


@pytest.mark.parametrize(
    "frequency, gain, message",
    [
        (np.logspace(3, 9, 61), 0.5 / (1 + 1j * np.logspace(3, 9, 61) / 1e4), "starts"),
        (np.logspace(3, 9, 61), 100 / (1 + 1j * np.logspace(3, 9, 61) / 1e12), "never crosses"),
        (np.array([1e3, 1e4, 1e4]), np.array([10.0, 1.0, 0.1]), "strictly increasing"),
        (np.array([1e3, 1e4, 1e5]), np.array([10.0, np.nan, 0.1]), "non-finite"),
        (np.array([1e3, 1e4]), np.array([10.0, 1.0, 0.1]), "do not match"),
        (np.array([1e3]), np.array([10.0]), "two points"),
    ],
    ids=["starts-below", "never-crosses", "repeated", "nan", "lengths", "one-point"],
)
def test_phase_margin_rejects(frequency, gain, message):
    with pytest.raises(ValueError, match=message):
        loop.phase_margin(frequency, gain)
