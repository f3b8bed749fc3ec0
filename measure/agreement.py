# Model against transistors on the held ramp

import sys

import numpy as np

from . import clocked, model, post, samples, wrdata

RAMP_SAMPLES = 48
RAMP_GAINS = (1,) * 16 + (2,) * 16 + (4,) * 16
FULL_SCALE = 1.0
CODE_COLUMNS = ("code5", "code4", "code3", "code2", "code1", "code0")


def transistor_code(data, vdd, after):
    """The trim code read back on the test port, every line at a logic level after `after`."""
    time = wrdata.need(data, "time")
    late = time > after
    if np.count_nonzero(late) < 2:
        raise ValueError(f"no readback after {after:.4g} s")
    code = 0
    for column in CODE_COLUMNS:
        levels = wrdata.need(data, column)[late]
        if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
            raise ValueError(f"readback line {column} leaves its logic level after {after:.4g} s")
        high = levels > vdd / 2
        if np.any(high != high[0]):
            raise ValueError(f"readback line {column} changes after {after:.4g} s")
        code = 2 * code + int(high[0])
    return code


def ramp_samples(found):
    """The last 48 held samples, which must be the 16 steps at gains 1, 2 and 4."""
    if len(found) < RAMP_SAMPLES:
        raise ValueError(f"{len(found)} held samples, {RAMP_SAMPLES} needed")
    chosen = found[-RAMP_SAMPLES:]
    gains = tuple(sample[1] for sample in chosen)
    if gains != RAMP_GAINS:
        raise ValueError(f"the last {RAMP_SAMPLES} samples have gains {gains}, not 16 each of 1, 2 and 4")
    return chosen


def largest_difference_pct(transistor, modelled, full_scale=FULL_SCALE):
    """Largest difference of the held outputs, in percent of full scale, and the sample that has it."""
    if len(transistor) != len(modelled) or not transistor:
        raise ValueError(f"{len(transistor)} transistor and {len(modelled)} model samples")
    differences = [model_row[2] - row[3] for row, model_row in zip(transistor, modelled)]
    for row, model_row in zip(transistor, modelled):
        if row[1] != model_row[0] or abs(row[2] - model_row[1]) > 1e-9:
            raise ValueError(f"sample at {row[0] * 1e6:.3f} us: model gain {model_row[0]} and input "
                             f"{model_row[1]:.6g} V differ from the transistors'")
    worst = clocked.worst(differences)
    return 100 * abs(worst) / full_scale, differences.index(worst)


def compare(corner):
    # run the whole circuit and print the function rows' figure
    print("agreement: whole circuit, calibration and 48 held samples")
    corner.simulate("ramp", "bench/agreement.spice")
    post.agreement(corner.folder)
    data = wrdata.read(corner.folder / "ramp.txt")
    time, clock, vid, vod, gain0, gain1, done = wrdata.need(data, "time", "vclk", "vid", "vod", "g0", "g1", "vdone")
    done_at = samples.first_rise(time, done, corner.vdd / 2, "done")
    found = ramp_samples(samples.held_samples(time, clock, vid, vod, gain0, gain1, corner.vdd, after=done_at))
    code = transistor_code(data, corner.vdd, done_at)
    print(f"trim_code_transistor = {code}")

    # run the model on the same inputs, parameterised at this corner, without noise
    # The model searches once for its own code and then holds the transistors'
    # code, loaded through the logic's override port, so one code step of the
    # two searches does not enter the difference.
    print("agreement: block runs for the model")
    parameters = model.block_runs(corner)
    model.print_parameters(parameters)
    stimulus = [(gain, model.COMMON_MODE + vin / 2, model.COMMON_MODE - vin / 2, 0.0, 0.0)
                for _, gain, vin, _ in found]
    held_code, model_code, rows = model.run_model(corner.folder, corner.root, parameters, stimulus,
                                                  corner.name, noise_on=False, trim_code=code)
    print(f"trim_code_model = {model_code}")
    print(f"agreement: model held at trim code {held_code}, its own search ended on {model_code}")

    # compare the held outputs
    print(f"{'gain':>4} {'input_mv':>9} {'circuit_mv':>10} {'model_mv':>9} {'diff_uv':>8}")
    for row, model_row in zip(found, rows):
        print(f"{row[1]:4d} {row[2] * 1e3:9.3f} {row[3] * 1e3:10.3f} {model_row[2] * 1e3:9.3f} "
              f"{(model_row[2] - row[3]) * 1e6:8.1f}")
    worst, index = largest_difference_pct(found, rows)
    print(f"agreement: largest difference at sample {index}, gain {found[index][1]}")
    print(f"ramp_pct = {worst:.6g}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m measure.agreement")
    try:
        compare(model.Corner())
    except ValueError as error:
        raise SystemExit(f"agreement: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
