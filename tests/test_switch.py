# Input switch tracking distortion tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import switch
from measure.wrdata import WrdataError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = np.linspace(0.35, 0.85, 21)
OMEGA = 2 * math.pi * 970.7e3
SWING = 0.2


def quadratic(base, curvature):
    return base + curvature * (LEVELS - 0.6) ** 2


def column(values, size):
    return np.broadcast_to(np.asarray(values, dtype=float), (size,)).copy()


def table(tau_p, tau_n, static_p=0.0, static_n=0.0, rp=5.0, rn=5.0, level=LEVELS):
    """A switch table; each pin takes a third of its plate's lag, and C is 6 pF."""
    size = len(level)
    data = {"level": np.asarray(level, dtype=float),
            "rp": column(rp, size), "rn": column(rn, size), "cp": column(6e-12, size), "cn": column(6e-12, size),
            "tau_p": column(tau_p, size), "tau_n": column(tau_n, size),
            "static_p": column(static_p, size), "static_n": column(static_n, size)}
    data["pin_p"] = data["tau_p"] / 3
    data["pin_n"] = data["tau_n"] / 3
    return data


def write(folder, columns, name="switch.txt"):
    """A table laid out as ngspice's wrdata writes it."""
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def hd3_dbc(data, **options):
    return switch.dbc(switch.harmonics(data, **options)[2])


# known answers

def test_quadratic_lag_matches_closed_form():
    # tau = t0 + k x^2 on both sides gives a third harmonic of k A^2 w / 4
    data = table(quadratic(300e-12, 12e-9), quadratic(300e-12, 12e-9))
    expected = 20 * math.log10(12e-9 * SWING ** 2 * OMEGA / 4)
    print(f"quadratic lag: {hd3_dbc(data):.3f} dBc, closed form {expected:.3f} dBc")
    assert expected == pytest.approx(-62.71, abs=0.01)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


def test_lag_peaked_in_the_middle():
    data = table(quadratic(1.8e-9, -12e-9), quadratic(1.8e-9, -12e-9))
    expected = 20 * math.log10(12e-9 * SWING ** 2 * OMEGA / 4)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


def test_cubic_static_error_matches_closed_form():
    # e = c x^3 on both sides gives c A^3 / 4 at the third harmonic and adds 3 c A^3 / 4
    # to the fundamental, whatever the frequency
    static = 0.05 * (LEVELS - 0.6) ** 3
    data = table(300e-12, 300e-12, static, static)
    expected = 20 * math.log10(0.05 * SWING ** 3 / 4 / (SWING + 0.75 * 0.05 * SWING ** 3))
    print(f"cubic static error: {hd3_dbc(data):.3f} dBc, closed form {expected:.3f} dBc")
    assert expected == pytest.approx(-66.03, abs=0.01)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)
    assert hd3_dbc(data, frequency=97.07e3) == pytest.approx(expected, abs=0.01)
    assert hd3_dbc(data, static=False) < -250


def test_signs_of_the_lag_and_the_static_error():
    # At phase zero the positive source rises through the common mode at A w
    data = table(300e-12, 300e-12, static_p=10e-6, static_n=-4e-6)
    samples = switch.tracked(data)
    assert samples[0] == pytest.approx(14e-6 - 2 * 300e-12 * SWING * OMEGA, rel=1e-9)
    assert np.mean(samples) == pytest.approx(14e-6, rel=1e-9)
    assert np.mean(switch.tracked(data, static=False)) == pytest.approx(0, abs=1e-15)


def test_flat_lag_gives_no_third_harmonic():
    data = table(300e-12, 300e-12)
    assert hd3_dbc(data) < -250
    assert switch.spread(data, "tau_p", "tau_n")[0] == pytest.approx(0)


def test_linear_lag_and_even_static_error_cancel_between_sides():
    # The opposite phases cancel any odd term of tau and any even term of e between the two sides.
    slope = 300e-12 + 400e-12 * (LEVELS - 0.6)
    bow = 40e-6 * (LEVELS - 0.6) ** 2
    data = table(slope, slope, bow, bow)
    assert hd3_dbc(data) < -250
    assert switch.dbc(switch.harmonics(data)[1]) < -250


def test_third_harmonic_of_the_lag_rises_with_frequency():
    data = table(quadratic(300e-12, 12e-9), quadratic(300e-12, 12e-9))
    assert hd3_dbc(data) - hd3_dbc(data, frequency=97.07e3) == pytest.approx(20, abs=0.01)


# unequal sides

@pytest.mark.parametrize("order", ["curved_positive", "curved_negative"])
def test_one_curved_side_gives_half(order):
    curved, flat = quadratic(300e-12, 12e-9), np.full(len(LEVELS), 300e-12)
    data = table(curved, flat) if order == "curved_positive" else table(flat, curved)
    expected = 20 * math.log10(12e-9 * SWING ** 2 * OMEGA / 8)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)
    assert switch.spread(data, "tau_p", "tau_n")[0] == pytest.approx(12e-9 * 0.25 ** 2)
    assert switch.spread(data, "tau_p", "tau_n")[1] == ("positive" if order == "curved_positive" else "negative")


@pytest.mark.parametrize("order", ["wider_positive", "wider_negative"])
def test_spread_takes_the_wider_side(order):
    wide, narrow = quadratic(50, 3000), quadratic(50, 1000)
    data = table(300e-12, 300e-12, rp=wide, rn=narrow) if order == "wider_positive" \
        else table(300e-12, 300e-12, rp=narrow, rn=wide)
    assert switch.spread(data)[0] == pytest.approx(3000 * 0.25 ** 2)
    assert switch.spread(data)[1] == ("positive" if order == "wider_positive" else "negative")


@pytest.mark.parametrize("order", ["larger_positive", "larger_negative"])
def test_largest_static_error_keeps_its_sign_and_side(order):
    large, small = np.linspace(-30e-6, 2e-6, len(LEVELS)), np.linspace(5e-6, 20e-6, len(LEVELS))
    data = table(300e-12, 300e-12, large, small) if order == "larger_positive" \
        else table(300e-12, 300e-12, small, large)
    assert switch.largest(data) == (pytest.approx(-30e-6), "positive" if order == "larger_positive" else "negative")


# the post script on a table file

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.switch"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_post_prints_figures(tmp_path):
    data = table(quadratic(300e-12, 12e-9), quadratic(300e-12, 12e-9), rp=quadratic(5, 2000),
                 static_n=np.linspace(-8e-6, 3e-6, len(LEVELS)))
    write(tmp_path, data)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["hd3_dbc"]) == pytest.approx(-62.71, abs=0.01)
    assert float(figures["r_spread_ohm"]) == pytest.approx(125, rel=1e-6)
    assert float(figures["tau_spread_ps"]) == pytest.approx(750, rel=1e-6)
    assert float(figures["static_uv"]) == pytest.approx(8, rel=1e-6)


def test_missing_table_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_short_table_fails(tmp_path):
    data = table(300e-12, 300e-12, level=np.linspace(0.35, 0.85, 6))
    with pytest.raises(switch.SwitchError, match="6 input levels"):
        switch.read_table(write(tmp_path, data))
    assert run_post(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "switch.txt"
    data = table(300e-12, 300e-12)
    write(tmp_path, data)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-10", "e-1O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError, match="cannot parse"):
        switch.read_table(path)
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["cn", "tau_p", "static_n"])
def test_missing_column_fails(tmp_path, name):
    data = table(300e-12, 300e-12)
    del data[name]
    with pytest.raises(WrdataError, match=name):
        switch.read_table(write(tmp_path, data))
    assert run_post(tmp_path).returncode != 0


def test_unfilled_rows_fail(tmp_path):
    # A deck whose measurements failed leaves its rows at zero.
    resistance = np.full(len(LEVELS), 5.0)
    resistance[4:] = 0
    with pytest.raises(switch.SwitchError, match="rp"):
        switch.read_table(write(tmp_path, table(300e-12, 300e-12, rp=resistance)))


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_plate_ahead_of_its_pin_fails(tmp_path, side):
    # A swapped sign in the deck's lag, or the plate and pin columns swapped
    data = table(300e-12, 300e-12)
    plate, pin = ("tau_p", "pin_p") if side == "positive" else ("tau_n", "pin_n")
    data[plate], data[pin] = data[pin].copy(), data[plate].copy()
    with pytest.raises(switch.SwitchError, match=f"the {side} plate does not lag"):
        switch.read_table(write(tmp_path, data))


def test_falling_levels_fail(tmp_path):
    with pytest.raises(switch.SwitchError, match="do not rise"):
        switch.read_table(write(tmp_path, table(300e-12, 300e-12, level=LEVELS[::-1])))


def test_levels_short_of_the_swing_fail():
    data = table(300e-12, 300e-12, level=np.linspace(0.45, 0.95, 21))
    with pytest.raises(switch.SwitchError, match="do not cover"):
        switch.harmonics(data)
