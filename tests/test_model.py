# Model parameter and model run tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.wrdata import WrdataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
GAIN = 5000.0
OFFSET = 80e-6
CUBIC = 2e-5


def write_sweep(path, output, needed):
    """A DC sweep laid out as ngspice's wrdata writes it."""
    lines = [" v-sweep           output_v          input_v          "]
    lines += [f" {level: .10e} {level: .10e} {value: .10e}" for level, value in zip(output, needed)]
    path.write_text("\n".join(lines) + "\n")


def test_transfer_fit_recovers_gain_and_cubic(tmp_path):
    print("model: transfer with a gain of 5000, 80 uV offset and a cubic term")
    levels = np.arange(0, 0.6001, 0.05)
    write_sweep(tmp_path / "amplifier_rise.txt", levels, OFFSET + levels / GAIN + CUBIC * levels ** 3)
    write_sweep(tmp_path / "amplifier_fall.txt", -levels, OFFSET - levels / GAIN - CUBIC * levels ** 3)
    output, needed = model.transfer_table(tmp_path)
    assert output.size == 25 and np.all(np.diff(output) > 0)
    coefficients, residual = model.transfer_fit(output, needed)
    assert coefficients[0] == 0.0
    assert coefficients[1] == pytest.approx(1 / GAIN, rel=1e-6)
    assert coefficients[3] == pytest.approx(CUBIC, rel=1e-4)
    assert abs(coefficients[2]) < 1e-9
    assert residual < 1e-9


def test_transfer_fit_rejects_a_positive_loop_or_a_short_sweep():
    levels = np.linspace(-0.6, 0.6, 25)
    with pytest.raises(model.ModelError, match="not positive"):
        model.transfer_fit(levels, OFFSET - levels / GAIN)
    with pytest.raises(model.ModelError, match="full scale"):
        model.transfer_fit(levels / 4, OFFSET + levels / GAIN)
    with pytest.raises(model.ModelError, match="transfer points"):
        model.transfer_fit(levels[:6], levels[:6] / GAIN)
    with pytest.raises(model.ModelError, match="do not rise"):
        model.transfer_fit(levels[::-1], levels[::-1] / GAIN)


def test_transfer_table_needs_both_sweeps(tmp_path):
    levels = np.arange(0, 0.6001, 0.05)
    write_sweep(tmp_path / "amplifier_rise.txt", levels, levels / GAIN)
    with pytest.raises(WrdataError, match="no such file"):
        model.transfer_table(tmp_path)


def test_trim_fit_offset_and_step():
    print("model: trim offsets of 150 uV steps about 100 uV at mid-code")
    codes = np.array(model.TRIM_CODES)
    offset, step = model.trim_fit(codes, 100e-6 - 150e-6 * (codes - 31.5))
    assert offset == pytest.approx(100e-6, abs=1e-12)
    assert step == pytest.approx(150e-6, rel=1e-9)


def test_trim_fit_rejects_a_wrong_sign_too_few_codes_or_a_jump():
    codes = np.array(model.TRIM_CODES)
    with pytest.raises(model.ModelError, match="sign"):
        model.trim_fit(codes, 150e-6 * (codes - 31.5))
    with pytest.raises(model.ModelError, match="3 needed"):
        model.trim_fit(codes[:2], -150e-6 * codes[:2])
    latched = -150e-6 * (codes - 31.5)
    latched[4] = 2e-3
    with pytest.raises(model.ModelError, match="leave a line"):
        model.trim_fit(codes, latched)


def test_code_outputs_read_the_end_of_each_code():
    time = np.linspace(0, 1350e-9, 2701)
    held = np.floor(time / 150e-9) * 1e-3
    found = model.code_outputs(time, held)
    assert found == pytest.approx(np.arange(9) * 1e-3, abs=1e-12)
    with pytest.raises(model.ModelError, match="trim transient"):
        model.code_outputs(time[:2000], held[:2000])


def exponential_step(final, tau, slew=None, start=100e-9, stop=500e-9, points=4000):
    time = np.linspace(0, stop, points)
    elapsed = np.clip(time - start, 0, None)
    if slew is None:
        return time, final * (1 - np.exp(-elapsed / tau))
    slewing = abs(final) / slew - tau
    linear = final - math.copysign(slew * tau, final) * np.exp(-(elapsed - slewing) / tau)
    return time, np.where(elapsed < slewing, math.copysign(slew, final) * elapsed, linear)


def test_step_figures_of_a_linear_step_in_both_signs():
    for final in (0.5, -0.25):
        print(f"model: linear step to {final} V with a 10 ns time constant")
        time, output = exponential_step(final, 10e-9)
        slew, tau, found = model.step_figures(time, output, 100e-9, 500e-9)
        assert tau == pytest.approx(10e-9, rel=0.01)
        assert slew == pytest.approx(abs(final) / 10e-9, rel=0.02)
        assert found == pytest.approx(final, rel=1e-6)


def test_step_figures_of_a_slewing_step():
    time, output = exponential_step(0.5, 10e-9, slew=20e6)
    slew, tau, _ = model.step_figures(time, output, 100e-9, 500e-9)
    assert slew == pytest.approx(20e6, rel=0.01)
    assert tau == pytest.approx(10e-9, rel=0.02)


def kicked_step(final, kick, ramp, tau, start=100e-9, stop=500e-9, points=8000):
    """A step whose output is first kicked away from its final value at 500 V/us, then recovers, slews and settles."""
    sign = math.copysign(1.0, final)
    time = np.linspace(0, stop, points)
    elapsed = np.clip(time - start, 0, None)

    # kick away, return to zero at 100 V/us, then slew and settle
    peak = kick / 500e6
    recovered = peak + kick / 100e6
    away = np.where(elapsed < peak, 500e6 * elapsed, kick - 100e6 * (elapsed - peak))
    slewing = abs(final) / ramp - tau
    moving = elapsed - recovered
    toward = np.where(moving < slewing, ramp * moving, abs(final) - ramp * tau * np.exp(-(moving - slewing) / tau))
    return time, sign * np.where(moving < 0, -away, toward)


def test_step_figures_skip_a_wrong_way_kick_in_both_signs():
    for final in (0.5, -0.5):
        print(f"model: step to {final} V, a 0.2 V kick the wrong way at 500 V/us, then a 60 V/us ramp")
        time, output = kicked_step(final, 0.2, 60e6, 5e-9)
        assert np.max(np.abs(np.diff(output) / np.diff(time))) == pytest.approx(500e6, rel=0.01)
        slew, tau, found = model.step_figures(time, output, 100e-9, 500e-9)
        assert slew == pytest.approx(60e6, rel=0.01)
        assert tau == pytest.approx(5e-9, rel=0.02)
        assert found == pytest.approx(final, abs=1e-6)


def test_step_figures_reject_a_missing_or_unsettled_step():
    time, output = exponential_step(0.5, 10e-9)
    with pytest.raises(model.ModelError, match="points between"):
        model.step_figures(time, output, 600e-9, 700e-9)
    with pytest.raises(model.ModelError, match="too small"):
        model.step_figures(time, output * 0.01, 100e-9, 500e-9)
    slow_time, slow_output = exponential_step(0.5, 200e-9)
    with pytest.raises(model.ModelError, match="still moves"):
        model.step_figures(slow_time, slow_output, 100e-9, 500e-9)


def test_sampled_noise_of_the_budget():
    print("model: kT/C of 8 units of 675 fF with 0.75 pF at 125 C")
    assert model.sampled_noise(675e-15, 0.75e-12, 125) == pytest.approx(66.0e-6, abs=0.05e-6)
    assert model.sampled_noise(750e-15, 0.75e-12, 27) < model.sampled_noise(750e-15, 0.75e-12, 125)


def test_switch_fit_recovers_each_side():
    levels = np.linspace(0.35, 0.85, 11)
    table = {"level": levels, "tau_p": 20e-12 + 400e-12 * (levels - 0.6) ** 2,
             "tau_n": 15e-12 - 20e-12 * (levels - 0.6), "static_p": np.full(11, 3e-6),
             "static_n": -2e-6 + 5e-3 * (levels - 0.6) ** 3}
    fits = model.switch_fit(table)
    assert fits["positive"]["tau"][0] == pytest.approx(20e-12, rel=1e-6)
    assert fits["positive"]["tau"][2] == pytest.approx(400e-12, rel=1e-6)
    assert fits["negative"]["tau"][0] == pytest.approx(15e-12, rel=1e-6)
    assert fits["negative"]["tau"][1] == pytest.approx(-20e-12, rel=1e-6)
    assert fits["positive"]["static"][0] == pytest.approx(3e-6, rel=1e-6)
    assert fits["negative"]["static"][0] == pytest.approx(-2e-6, rel=1e-6)
    assert fits["negative"]["static"][3] == pytest.approx(5e-3, rel=1e-6)
    assert fits["positive"]["static"][3] == pytest.approx(0, abs=1e-12)


def test_read_output_good_short_garbled_and_missing():
    code, searched, rows = model.read_output(CASES / "model_output.txt", 2)
    assert (code, searched) == (20, 38)
    assert rows == [(1, 0.1, 0.10001), (4, -0.1, -0.40002)]
    with pytest.raises(model.ModelError, match="3 expected"):
        model.read_output(CASES / "model_output.txt", 3)
    with pytest.raises(model.ModelError, match="fields"):
        model.read_output(CASES / "model_output_short.txt", 1)
    with pytest.raises(model.ModelError, match="non-finite"):
        model.read_output(CASES / "model_output_garbled.txt", 2)
    with pytest.raises(model.ModelError, match="search CODE"):
        model.read_output(CASES / "model_output_one_code.txt", 1)
    with pytest.raises(model.ModelError, match="no trim code"):
        model.read_output(CASES / "nokit_output.txt", 2)


def test_write_parameters_rejects_a_non_finite_value(tmp_path):
    with pytest.raises(model.ModelError, match="offset"):
        model.write_parameters(tmp_path / "p.svh", {"offset": float("nan")}, "tt")


def ideal_parameters(**changes):
    """Parameters of a nearly ideal sample-and-hold with a known offset and trim."""
    found = {f"switch_{part}_{side}_{power}": 0.0 for part in ("tau", "static")
             for side in ("positive", "negative") for power in range(9)}
    found.update({f"ota_input_{power}": 0.0 for power in range(6)})
    found.update(ota_input_1=1e-9, offset=1.0e-3, trim_step=150e-6, unit_capacitance=750e-15,
                 parasitic_capacitance=750e-15, amplify_noise=100e-6, sampled_noise=50e-6,
                 slew_rate_1=500e6, slew_rate_2=500e6, slew_rate_4=500e6,
                 time_constant_1=5e-9, time_constant_2=5e-9, time_constant_4=5e-9)
    found.update(changes)
    return found


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_reaches_the_trim_code_and_the_charge_balance(tmp_path):
    print("model: 1 mV offset in 150 uV steps, then one sample at gains 1, 2 and 4")
    found = ideal_parameters(switch_tau_positive_0=1e-9, switch_tau_negative_0=1e-9)
    samples = [(1, 0.65, 0.55, 0.0, 0.0), (2, 0.55, 0.65, 0.0, 0.0), (4, 0.6, 0.6, 1e6, -1e6)]
    code, searched, rows = model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=False)

    # The offset crosses zero between codes 38 and 39, and the search keeps the positive side
    assert code == searched == 38
    net = 1.0e-3 - 150e-6 * (38 - 31.5)
    unit, parasitic = 750e-15, 750e-15
    for (gain, vin, held), units, sampled in zip(rows, (8, 4, 2), (0.1, -0.1, -2e-3)):
        total = 8 * unit + units * unit + parasitic
        expected = (8 * unit * sampled + total * net) / (units * unit)
        assert held == pytest.approx(expected, abs=1e-9)
    assert [row[0] for row in rows] == [1, 2, 4]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_adds_each_static_error_to_its_own_plate(tmp_path):
    print("model: 2 mV on the positive plate, 1 percent of the level and an eighth-order term on the negative one")
    found = ideal_parameters(offset=0.0, trim_step=1e-12, ota_input_1=1e-12, parasitic_capacitance=1e-18,
                             switch_static_positive_0=2e-3, switch_static_negative_1=0.01,
                             switch_static_negative_8=100.0)
    samples = [(1, 0.65, 0.55, 0.0, 0.0), (1, 0.55, 0.65, 0.0, 0.0), (1, 0.85, 0.35, 0.0, 0.0)]
    _, _, rows = model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=False)

    # (0.65 + 2 mV) - (0.55 - 0.5 mV), then (0.55 + 2 mV) - (0.65 + 0.5 mV), at gain 1
    assert rows[0][2] == pytest.approx(0.1025, abs=1e-7)
    assert rows[1][2] == pytest.approx(-0.0985, abs=1e-7)

    # (0.85 + 2 mV) - (0.35 - 2.5 mV + 100 * 0.25^8)
    assert rows[2][2] == pytest.approx(0.5 + 2e-3 + 2.5e-3 - 100 * 0.25 ** 8, abs=1e-7)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_noise_is_seeded_and_of_the_stated_size(tmp_path):
    found = ideal_parameters(offset=0.0)
    samples = [(1, 0.6, 0.6, 0.0, 0.0)] * 400
    first = [row[2] for row in model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=True)[2]]
    second = [row[2] for row in model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=True)[2]]
    assert first == second
    # output rms: the sampled part through the gain of 1 and the amplify part
    assert np.std(first) == pytest.approx(math.hypot(50e-6, 100e-6), rel=0.12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_slews_then_settles_in_both_signs(tmp_path):
    print("model: gain 4, 5 V/us and 20 ns, 0.4 V steps up and down")
    found = ideal_parameters(offset=0.0, trim_step=1e-12, ota_input_1=1e-12, parasitic_capacitance=1e-18,
                             slew_rate_4=5e6, time_constant_4=20e-9)
    samples = [(4, 0.65, 0.55, 0.0, 0.0), (4, 0.55, 0.65, 0.0, 0.0)]
    _, _, rows = model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=False)

    # slewing for 0.4 V / 5 V/us - 20 ns = 60 ns leaves 0.1 V exp(-140 / 20) at 200 ns
    left = 5e6 * 20e-9 * math.exp(-140 / 20)
    assert rows[0][2] == pytest.approx(0.4 - left, abs=2e-7)
    assert rows[1][2] == pytest.approx(-0.4 + left, abs=2e-7)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_holds_a_loaded_trim_code_after_its_own_search(tmp_path):
    print("model: 1 mV offset, search to code 38, then codes 20 and 45 loaded")
    found = ideal_parameters()
    samples = [(1, 0.6, 0.6, 0.0, 0.0), (4, 0.6, 0.6, 0.0, 0.0)]
    unit, parasitic = 750e-15, 750e-15
    for loaded in (20, 45):
        code, searched, rows = model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=False,
                                               trim_code=loaded)
        assert (code, searched) == (loaded, 38)

        # Zero input holds the net offset at the loaded code times the noise gain
        net = 1.0e-3 - 150e-6 * (loaded - 31.5)
        for (gain, _, held), units in zip(rows, (8, 2)):
            total = 8 * unit + units * unit + parasitic
            assert held == pytest.approx(total * net / (units * unit), abs=1e-9)
    with pytest.raises(model.ModelError, match="outside"):
        model.run_model(tmp_path, ROOT, found, samples, "tt", noise_on=False, trim_code=64)
