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
LEVELS = np.linspace(0.35, 0.85, 11)
OMEGA = 2 * math.pi * 970.7e3
SWING = 0.2


def quadratic(base, curvature):
    return base + curvature * (LEVELS - 0.6) ** 2


def table(rp, rn, cp=6e-12, cn=6e-12, level=LEVELS):
    size = len(level)
    return {"level": np.asarray(level, dtype=float),
            "rp": np.broadcast_to(np.asarray(rp, dtype=float), (size,)).copy(),
            "rn": np.broadcast_to(np.asarray(rn, dtype=float), (size,)).copy(),
            "cp": np.broadcast_to(np.asarray(cp, dtype=float), (size,)).copy(),
            "cn": np.broadcast_to(np.asarray(cn, dtype=float), (size,)).copy()}


def write(folder, columns, name="switch.txt"):
    """A table laid out as ngspice's wrdata writes it."""
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def hd3_dbc(data):
    return switch.dbc(switch.harmonics(data)[2])


# known answers

def test_quadratic_resistance_matches_closed_form():
    # tau = C (R0 + k x^2) on both sides gives a third harmonic of C k A^2 w / 4
    data = table(quadratic(50, 2000), quadratic(50, 2000))
    expected = 20 * math.log10(6e-12 * 2000 * SWING ** 2 * OMEGA / 4)
    print(f"quadratic R: {hd3_dbc(data):.3f} dBc, closed form {expected:.3f} dBc")
    assert expected == pytest.approx(-62.71, abs=0.01)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


def test_resistance_peaked_in_the_middle():
    data = table(quadratic(300, -2000), quadratic(300, -2000))
    expected = 20 * math.log10(6e-12 * 2000 * SWING ** 2 * OMEGA / 4)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


def test_quadratic_capacitance_matches_closed_form():
    capacitance = 6e-12 * (1 + 2.0 * (LEVELS - 0.6) ** 2)
    data = table(100, 100, capacitance, capacitance)
    expected = 20 * math.log10(100 * 6e-12 * 2.0 * SWING ** 2 * OMEGA / 4)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


def test_flat_resistance_gives_no_third_harmonic():
    data = table(80, 80)
    assert hd3_dbc(data) < -250
    assert switch.spread(data)[0] == pytest.approx(0)


def test_linear_resistance_cancels_between_sides():
    # The opposite phases cancel any odd term of tau between the two sides.
    slope = 100 + 400 * (LEVELS - 0.6)
    data = table(slope, slope)
    assert hd3_dbc(data) < -250
    assert switch.dbc(switch.harmonics(data)[1]) < -250


def test_third_harmonic_rises_with_frequency():
    data = table(quadratic(50, 2000), quadratic(50, 2000))
    low = switch.dbc(switch.harmonics(data, frequency=97.07e3)[2])
    assert hd3_dbc(data) - low == pytest.approx(20, abs=0.01)


# unequal sides

@pytest.mark.parametrize("order", ["curved_positive", "curved_negative"])
def test_one_curved_side_gives_half(order):
    curved, flat = quadratic(50, 2000), np.full(len(LEVELS), 50.0)
    data = table(curved, flat) if order == "curved_positive" else table(flat, curved)
    expected = 20 * math.log10(6e-12 * 2000 * SWING ** 2 * OMEGA / 8)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)
    assert switch.spread(data)[0] == pytest.approx(2000 * 0.25 ** 2)
    assert switch.spread(data)[1] == ("positive" if order == "curved_positive" else "negative")


@pytest.mark.parametrize("order", ["wider_positive", "wider_negative"])
def test_spread_takes_the_wider_side(order):
    wide, narrow = quadratic(50, 3000), quadratic(50, 1000)
    data = table(wide, narrow) if order == "wider_positive" else table(narrow, wide)
    assert switch.spread(data)[0] == pytest.approx(3000 * 0.25 ** 2)
    expected = 20 * math.log10(6e-12 * 4000 * SWING ** 2 * OMEGA / 8)
    assert hd3_dbc(data) == pytest.approx(expected, abs=0.01)


# the post script on a table file

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.switch"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_post_prints_figures(tmp_path):
    data = table(quadratic(50, 2000), quadratic(50, 2000))
    write(tmp_path, data)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["hd3_dbc"]) == pytest.approx(-62.71, abs=0.01)
    assert float(figures["r_spread_ohm"]) == pytest.approx(125, rel=1e-6)


def test_missing_table_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_short_table_fails(tmp_path):
    data = table(80, 80, level=np.linspace(0.35, 0.85, 6))
    with pytest.raises(switch.SwitchError, match="6 input levels"):
        switch.read_table(write(tmp_path, data))
    assert run_post(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "switch.txt"
    path.write_text(" level rp rn cp cn\n 0.35 12.0 12.0 6e-12\n 0.40 x 12 6e-12 6e-12\n")
    with pytest.raises(WrdataError):
        switch.read_table(path)
    assert run_post(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    data = table(80, 80)
    del data["cn"]
    with pytest.raises(WrdataError, match="cn"):
        switch.read_table(write(tmp_path, data))


def test_unfilled_rows_fail(tmp_path):
    # A deck whose measurements failed leaves its rows at zero.
    resistance = np.full(len(LEVELS), 80.0)
    resistance[4:] = 0
    with pytest.raises(switch.SwitchError, match="rp"):
        switch.read_table(write(tmp_path, table(resistance, 80)))


def test_falling_levels_fail(tmp_path):
    with pytest.raises(switch.SwitchError, match="do not rise"):
        switch.read_table(write(tmp_path, table(80, 80, level=LEVELS[::-1])))


def test_levels_short_of_the_swing_fail():
    data = table(80, 80, level=np.linspace(0.45, 0.95, 11))
    with pytest.raises(switch.SwitchError, match="do not cover"):
        switch.harmonics(data)
