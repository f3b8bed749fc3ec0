# Model agreement tests

import numpy as np
import pytest

from measure import agreement

VDD = 1.2


def readback(code, after_change=None):
    """Readback lines holding a code, optionally with one line moving late."""
    time = np.linspace(0, 40e-6, 81)
    data = {"time": time}
    for bit, column in zip(range(5, -1, -1), agreement.CODE_COLUMNS):
        data[column] = np.full(time.size, VDD if code >> bit & 1 else 0.0)
    if after_change is not None:
        data[after_change][-5:] = VDD - data[after_change][-5:]
    return data


def test_transistor_code_reads_the_top_bit_first():
    print("agreement: readback of codes 38 and 25")
    assert agreement.transistor_code(readback(38), VDD, 13e-6) == 38
    assert agreement.transistor_code(readback(25), VDD, 13e-6) == 25


def test_transistor_code_rejects_a_moving_or_middle_line():
    with pytest.raises(ValueError, match="changes"):
        agreement.transistor_code(readback(38, after_change="code2"), VDD, 13e-6)
    data = readback(38)
    data["code0"][-1] = VDD / 2
    with pytest.raises(ValueError, match="logic level"):
        agreement.transistor_code(data, VDD, 13e-6)
    with pytest.raises(ValueError, match="no readback"):
        agreement.transistor_code(readback(38), VDD, 50e-6)


def ramp(held_offset=0.0):
    found = []
    for index, gain in enumerate(agreement.RAMP_GAINS):
        vin = (-0.5 + (index % 16) / 15) / gain
        found.append((14e-6 + index * 0.5e-6, gain, vin, gain * vin + held_offset))
    return found


def test_ramp_samples_keep_the_last_48_in_gain_order():
    found = [(13.5e-6, 1, 0.0, 0.0)] + ramp()
    chosen = agreement.ramp_samples(found)
    assert len(chosen) == 48 and chosen[0][0] == 14e-6
    with pytest.raises(ValueError, match="48 needed"):
        agreement.ramp_samples(found[:40])
    swapped = ramp()
    swapped[20], swapped[40] = swapped[40], swapped[20]
    with pytest.raises(ValueError, match="not 16 each"):
        agreement.ramp_samples(swapped)


def test_largest_difference_in_both_orders():
    transistor = ramp()
    for first, second in ((300e-6, -450e-6), (-450e-6, 300e-6)):
        modelled = [(gain, vin, held) for _, gain, vin, held in transistor]
        modelled[3] = (modelled[3][0], modelled[3][1], modelled[3][2] + first)
        modelled[40] = (modelled[40][0], modelled[40][1], modelled[40][2] + second)
        worst, index = agreement.largest_difference_pct(transistor, modelled)
        assert worst == pytest.approx(0.045, rel=1e-6)
        assert index == (40 if second == -450e-6 else 3)


def test_largest_difference_rejects_other_inputs_or_a_short_record():
    transistor = ramp()
    modelled = [(gain, vin, held) for _, gain, vin, held in transistor]
    modelled[5] = (2, modelled[5][1], modelled[5][2])
    with pytest.raises(ValueError, match="differ"):
        agreement.largest_difference_pct(transistor, modelled)
    with pytest.raises(ValueError, match="model samples"):
        agreement.largest_difference_pct(transistor, modelled[:47])
