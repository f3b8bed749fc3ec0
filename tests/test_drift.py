# Drift bench figure tests

import numpy as np
import pytest

from measure import drift, wrdata
from tests.test_post import write_wrdata

VDD = 1.2
PERIOD = 500e-9


def clock(time):
    """The benches' clock: high from 250 ns in each 500 ns period."""
    return np.where((time % PERIOD) >= 250e-9, VDD, 0.0)


def run_file(path, code, offsets, done_at=1.6e-6, stop=6e-6):
    """A drift waveform file whose held output steps to each offset in turn, one a period."""
    time = np.arange(0, stop, 1e-9)
    held = np.zeros_like(time)
    for index, value in enumerate(offsets):
        held[time >= 4.3e-6 + index * PERIOD] = value
    done = np.where(time >= done_at, VDD, 0.0)
    columns = {"time": time, "vclk": clock(time), "vid": np.zeros_like(time), "vod": held, "vdone": done}
    for bit in range(6):
        columns[f"code{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    write_wrdata(path, columns)


def test_read_code_weights_each_bit():
    time = np.array([0.0, 1e-6])
    for code in (1, 32, 45, 18):
        bits = [np.full(2, VDD if code >> bit & 1 else 0.0) for bit in range(6)]
        assert drift.read_code(time, bits, VDD, 1e-6) == code


def test_read_code_rejects_a_bit_between_levels():
    time = np.array([0.0, 1e-6])
    bits = [np.zeros(2) for _ in range(6)]
    bits[3] = np.full(2, 0.55)
    with pytest.raises(ValueError, match="bit 3"):
        drift.read_code(time, bits, VDD, 1e-6)


def test_offset_is_the_mean_input_referred_error():
    found = [(0.0, 1, 0.0, 100e-6), (0.5e-6, 1, 0.0, 300e-6)]
    assert drift.offset_uv(found) == pytest.approx(200.0)
    found = [(0.0, 1, 10e-6, -100e-6), (0.5e-6, 1, 10e-6, -300e-6)]
    assert drift.offset_uv(found) == pytest.approx(-210.0)


def test_offset_needs_two_samples():
    with pytest.raises(ValueError, match="1 shorted samples"):
        drift.offset_uv([(0.0, 1, 0.0, 1e-4)])


def test_figures_take_code_and_offset_of_each_run(tmp_path):
    run_file(tmp_path / "drift_room.txt", 31, [150e-6] * 4)
    run_file(tmp_path / "drift_cold.txt", 31, [140e-6, 142e-6, 144e-6, 146e-6])
    run_file(tmp_path / "drift_hot.txt", 31, [-40e-6] * 4)
    found = drift.figures(tmp_path, VDD)
    assert found["room"] == (31, None, None)
    assert found["cold"][1] == pytest.approx(142.0, abs=0.1)
    assert found["cold"][2] == pytest.approx(4.0, abs=0.1)
    assert found["hot"] == (31, pytest.approx(-40.0, abs=0.1), pytest.approx(0.0, abs=0.1))


def test_samples_start_after_the_code_lands(tmp_path):
    # done at 2.1 us leaves only the samples from 4.8 us, the last two offsets
    run_file(tmp_path / "drift_room.txt", 31, [150e-6] * 4)
    run_file(tmp_path / "drift_cold.txt", 31, [140e-6, 144e-6, 146e-6, 146e-6], done_at=2.1e-6)
    run_file(tmp_path / "drift_hot.txt", 31, [-40e-6] * 4)
    found = drift.figures(tmp_path, VDD)
    assert found["cold"][1] == pytest.approx(145.0, abs=0.1)


def test_trend_has_the_sign_of_the_change():
    rising = [(0.0, 1, 0.0, 100e-6), (0.5e-6, 1, 0.0, 103e-6)]
    assert drift.trend_uv(rising) == pytest.approx(3.0)
    assert drift.trend_uv(rising[::-1]) == pytest.approx(-3.0)


def test_figures_fail_on_a_missing_run(tmp_path):
    run_file(tmp_path / "drift_room.txt", 31, [150e-6] * 4)
    run_file(tmp_path / "drift_cold.txt", 31, [140e-6] * 4)
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        drift.figures(tmp_path, VDD)


def test_figures_fail_on_a_garbled_run(tmp_path):
    run_file(tmp_path / "drift_room.txt", 31, [150e-6] * 4)
    run_file(tmp_path / "drift_cold.txt", 31, [140e-6] * 4)
    run_file(tmp_path / "drift_hot.txt", 31, [140e-6] * 4)
    text = (tmp_path / "drift_hot.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "drift_hot.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(wrdata.WrdataError, match="cannot parse"):
        drift.figures(tmp_path, VDD)
