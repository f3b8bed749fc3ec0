# Held-sample tests

import numpy as np
import pytest

from measure import samples

VDD = 1.2
PERIOD = 500e-9


def sampled_record(inputs, gains=None, gain_error=0.0, offset=0.0, memory=0.0):
    """A clock falling at k*PERIOD + 250 ns, an input that changes mid-way through
    the low phase, and an output that holds gain * input from each fall to the
    next rise and then resets to zero."""
    gains = gains or [1] * len(inputs)
    pins = {1: (0, 0), 2: (1, 0), 4: (0, 1)}
    step = 1e-9
    time = np.arange(0, (len(inputs) + 1) * PERIOD, step)
    clock = np.where((time % PERIOD) < 250e-9, VDD, 0.0)
    vid = np.zeros_like(time)
    vod = np.zeros_like(time)
    gain0 = np.zeros_like(time)
    gain1 = np.zeros_like(time)
    previous = 0.0
    for index, (value, gain) in enumerate(zip(inputs, gains)):
        start = index * PERIOD
        window = (time >= start) & (time < start + PERIOD)
        vid[window & (time >= start + 100e-9)] = value
        vid[window & (time < start + 100e-9)] = previous if index else 0.0
        held = gain * (1 + gain_error) * value + offset + memory * np.sign(previous) * (index > 0)
        vod[window & (time >= start + 250e-9)] = held
        gain0[window] = pins[gain][0] * VDD
        gain1[window] = pins[gain][1] * VDD
        previous = value
    return time, clock, vid, vod, gain0, gain1


def test_held_samples_pair_input_and_output():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.1, -0.2, 0.3], gains=[1, 2, 4])
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    assert [sample[1] for sample in found] == [1, 2, 4]
    assert [sample[2] for sample in found] == pytest.approx([0.1, -0.2, 0.3])
    assert [sample[3] for sample in found] == pytest.approx([0.1, -0.4, 1.2])


def test_held_samples_after_skips_early_ones():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.1, 0.2, 0.3])
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD, after=400e-9)
    assert [sample[2] for sample in found] == pytest.approx([0.2, 0.3])


def test_held_samples_reject_reserved_gain_and_empty_record():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.1, 0.2])
    with pytest.raises(ValueError, match="no built gain"):
        samples.held_samples(time, clock, vid, vod, np.full_like(time, VDD), np.full_like(time, VDD), VDD)
    with pytest.raises(ValueError, match="no complete sample"):
        samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD, after=time[-1])


def test_ramp_error_keeps_sign_and_scale():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.1, -0.25, 0.2], offset=-2e-3)
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    assert samples.ramp_error_pct(found) == pytest.approx(-0.2)
    assert samples.ramp_error_pct(found, full_scale=2.0) == pytest.approx(-0.1)


def test_gain_errors_from_two_levels_cancel_offset():
    inputs = [0.4, -0.4, 0.2, -0.2, 0.1, -0.1]
    gains = [1, 1, 2, 2, 4, 4]
    time, clock, vid, vod, gain0, gain1 = sampled_record(inputs, gains, gain_error=-0.005, offset=3e-3)
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    errors = samples.gain_errors_pct(found)
    assert errors[1] == pytest.approx(-0.5)
    assert errors[2] == pytest.approx(-0.5)
    assert errors[4] == pytest.approx(-0.5)


def test_gain_errors_need_two_distinct_levels():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.4, 0.4])
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    with pytest.raises(ValueError, match="far enough apart"):
        samples.gain_errors_pct(found)


@pytest.mark.parametrize("memory", [2e-3, -5e-4])
def test_memory_error_sign_and_size(memory):
    inputs = [0.4, 0.4, -0.4, 0.4, -0.4, -0.4, 0.4, -0.4, 0.4, 0.4]
    time, clock, vid, vod, gain0, gain1 = sampled_record(inputs, memory=memory)
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    assert samples.memory_error(found) == pytest.approx(2 * memory)


def test_memory_error_needs_both_predecessors():
    time, clock, vid, vod, gain0, gain1 = sampled_record([0.4, -0.4, 0.4, -0.4])
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, VDD)
    with pytest.raises(ValueError, match="both signs"):
        samples.memory_error(found)


def test_first_rise_finds_flag_or_fails():
    time = np.linspace(0, 1e-6, 1001)
    flag = np.where(time > 0.3e-6, VDD, 0.0)
    assert samples.first_rise(time, flag, VDD / 2, "done") == pytest.approx(0.3e-6, abs=2e-9)
    with pytest.raises(ValueError, match="never rises"):
        samples.first_rise(time, np.zeros_like(time), VDD / 2, "done")
