# Clocked waveform tests

import numpy as np
import pytest

from measure import clocked

PERIOD = 500e-9


def square_clock(cycles=4, rise=1e-9, high=1.2):
    # Piecewise-linear clock: rises at k*PERIOD + 100 ns, falls at k*PERIOD + 350 ns.
    time, level = [0.0], [0.0]
    for cycle in range(cycles):
        start = cycle * PERIOD
        for corner, value in ((100e-9, 0.0), (100e-9 + rise, high), (350e-9, high), (350e-9 + rise, 0.0)):
            time.append(start + corner)
            level.append(value)
    time.append(cycles * PERIOD)
    level.append(0.0)
    return np.array(time), np.array(level)


def test_crossings_rising_and_falling():
    time, clock = square_clock()
    rising = clocked.crossings(time, clock, 0.6)
    falling = clocked.crossings(time, clock, 0.6, rising=False)
    edges = np.arange(4) * PERIOD
    assert rising == pytest.approx(edges + 100.5e-9, abs=1e-15)
    assert falling == pytest.approx(edges + 350.5e-9, abs=1e-15)


def test_crossings_of_sine():
    time = np.linspace(0, 2e-6, 20001)
    signal = 0.3 + np.sin(2 * np.pi * 1e6 * time)
    rising = clocked.crossings(time, signal, 0.3)
    falling = clocked.crossings(time, signal, 0.3, rising=False)
    assert rising == pytest.approx([1e-6], abs=1e-12)
    assert falling == pytest.approx([0.5e-6, 1.5e-6], abs=1e-12)
    assert clocked.crossings(time, signal, 2.0).size == 0


def test_crossings_touching_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 2.0])
    assert clocked.crossings(time, signal, 1.0) == pytest.approx([1.0])
    assert clocked.crossings(time, signal, 1.0, rising=False).size == 0


def test_value_at():
    time = np.array([0.0, 1e-6, 2e-6])
    signal = np.array([0.0, 1.0, -1.0])
    assert clocked.value_at(time, signal, 0.25e-6) == pytest.approx(0.25)
    assert clocked.value_at(time, signal, [1.5e-6, 2e-6]) == pytest.approx([0.0, -1.0])
    assert clocked.value_at(time, signal, 0.0) == pytest.approx(0.0)
    for instant in (-1e-9, 2.001e-6, [1e-6, 3e-6], np.nan):
        with pytest.raises(ValueError):
            clocked.value_at(time, signal, instant)


def test_held_reads_before_rising_edge():
    time, clock = square_clock()
    ramp = 1e6 * time
    values = clocked.held(time, clock, ramp, 0.6, before=20e-9)
    edges = np.arange(4) * PERIOD + 100.5e-9
    assert values == pytest.approx(1e6 * (edges - 20e-9), abs=1e-9)


def test_held_rejects():
    time, clock = square_clock()
    ramp = 1e6 * time
    with pytest.raises(ValueError, match="never rises"):
        clocked.held(time, np.zeros_like(time), ramp, 0.6, before=20e-9)
    with pytest.raises(ValueError, match="outside the record"):
        clocked.held(time, clock, ramp, 0.6, before=200e-9)
    with pytest.raises(ValueError):
        clocked.held(time, clock, ramp, 0.6, before=-1e-9)
    with pytest.raises(ValueError):
        clocked.held(time, clock, ramp[:-1], 0.6, before=20e-9)


def test_worst():
    assert clocked.worst([1.0, -3.0, 2.0]) == -3.0
    assert clocked.worst([-1.0, 3.0, -2.0]) == 3.0
    assert clocked.worst([2.0, -1.0, -2.5]) == -2.5
    assert clocked.worst([-2.5, -1.0, 2.0]) == -2.5
    assert clocked.worst([0.5]) == 0.5
    for values in ([], [1.0, np.nan], [np.inf]):
        with pytest.raises(ValueError):
            clocked.worst(values)


@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.0, 1.5, 0.5, 1.2, 1.02, 0.99, 1.0], 3 + 5 / 6),
        ([2.0, 0.5, 1.5, 0.8, 0.99, 1.01, 1.0], 3 + 15 / 19),
        ([1.0, 1.04, 1.0, 1.0], 0.0),
    ],
    ids=["last-above", "last-below", "never-out"],
)
def test_last_exit(values, expected):
    times = np.arange(len(values), dtype=float)
    assert clocked.last_exit(times, values, target=1.0, band=0.05) == pytest.approx(expected)


def test_last_exit_rejects():
    times = np.arange(5, dtype=float)
    with pytest.raises(ValueError, match="final value"):
        clocked.last_exit(times, [1.0, 1.0, 1.0, 1.0, 1.2], target=1.0, band=0.05)
    with pytest.raises(ValueError, match="final value"):
        clocked.last_exit(times, [1.0, 1.0, 1.0, 1.0, 0.8], target=1.0, band=0.05)
    with pytest.raises(ValueError):
        clocked.last_exit(times, [1.0, 1.0, 1.0, 1.0, 1.0], target=1.0, band=0.0)
    with pytest.raises(ValueError):
        clocked.last_exit(times, [1.0, 1.0], target=1.0, band=0.05)


def test_average():
    time = np.linspace(0, 1e-6, 101)
    assert clocked.average(time, time, 0.123e-6, 0.877e-6) == pytest.approx(0.5e-6)
    assert clocked.average(time, 2 * time, 0.0, 0.5e-6) == pytest.approx(0.5e-6)
    sine = 0.25 + np.sin(2 * np.pi * 1e6 * time)
    assert clocked.average(time, sine, 0.0, 1e-6) == pytest.approx(0.25, abs=1e-12)
    step = np.where(time < 0.3e-6, 0.0, 1.0)
    assert clocked.average(time, step, 0.4e-6, 1e-6) == pytest.approx(1.0)


def test_average_rejects():
    time = np.linspace(0, 1e-6, 101)
    for t0, t1 in ((-1e-9, 0.5e-6), (0.5e-6, 1.1e-6), (0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6)):
        with pytest.raises(ValueError, match="window"):
            clocked.average(time, time, t0, t1)


@pytest.mark.parametrize(
    "time, signal",
    [
        ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0], [1.0]),
        ([], []),
    ],
    ids=["repeated-time", "decreasing-time", "nan", "lengths", "one-point", "empty"],
)
def test_record_rejects(time, signal):
    with pytest.raises(ValueError):
        clocked.crossings(time, signal, 0.5)
    with pytest.raises(ValueError):
        clocked.average(time, signal, 0.0, 1.0)
