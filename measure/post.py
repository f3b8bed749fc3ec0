# Figures of each bench from its waveform files

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import clocked, loop, noise, samples, spectrum, wrdata


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("post: SIGNOFF_VDD is not set")
    return float(value)


def agreement(folder):
    data = wrdata.read(folder / "ramp.txt")
    time, clock, vid, vod, gain0, gain1, done = wrdata.need(data, "time", "vclk", "vid", "vod", "g0", "g1", "vdone")
    vdd = supply()

    # take every sample after calibration
    done_at = samples.first_rise(time, done, vdd / 2, "done")
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=done_at)
    print(f"ramp: {len(found)} samples after done at {done_at * 1e6:.3f} us")
    print(f"{'instant_us':>10} {'gain':>4} {'input_mv':>9} {'held_mv':>9} {'error_mv':>9}")
    for instant, gain, vin, held in found:
        print(f"{instant * 1e6:10.3f} {gain:4d} {vin * 1e3:9.3f} {held * 1e3:9.3f} {(held - gain * vin) * 1e3:9.3f}")
    print(f"error_pct = {abs(samples.ramp_error_pct(found)):.6g}")
    print(f"samples = {len(found)}")


def calibration(folder):
    data = wrdata.read(folder / "calibration.txt")
    time, clock, vid, vod, gain0, gain1, done, reset = wrdata.need(
        data, "time", "vclk", "vid", "vod", "g0", "g1", "vdone", "vrstn")
    vdd = supply()

    # release and done flag
    released = samples.first_rise(time, reset, vdd / 2, "rstn")
    done_at = samples.first_rise(time, done, vdd / 2, "done")
    print(f"calibration: reset released at {released * 1e6:.3f} us, done at {done_at * 1e6:.3f} us")
    print(f"done_cycles = {(done_at - released) / PERIOD:.6g}")

    # offset at mid-scale trim, late in the wait cycles
    before = [sample for sample in samples.held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=released)
              if released + 4.4e-6 < sample[0] < released + 6.1e-6]
    if len(before) < 3:
        raise SystemExit(f"calibration: {len(before)} samples before the search, 3 needed")
    print(f"offset_before_uv = {1e6 * offset(before):.6g}")

    # offset after the search, from the samples with shorted inputs
    after = samples.held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=done_at)
    shorted = [sample for sample in after if abs(sample[2]) < SHORTED]
    if len(shorted) < 2:
        raise SystemExit(f"calibration: {len(shorted)} shorted samples after done, 2 needed")
    print(f"offset_uv = {1e6 * abs(offset(shorted)):.6g}")
    print(f"offset_signed_uv = {1e6 * offset(shorted):.6g}")

    # gain at each setting from the two levels after them
    driven = [sample for sample in after if abs(sample[2]) >= SHORTED]
    for instant, setting, vin, held in driven:
        print(f"calibration: {instant * 1e6:.3f} us, gain {setting}, input {vin * 1e3:.3f} mV, held {held * 1e3:.3f} mV")
    errors = samples.gain_errors_pct(driven)
    for setting in (1, 2, 4):
        if setting not in errors:
            raise SystemExit(f"calibration: no samples at gain {setting}")
        print(f"gain{setting}_error_pct = {abs(errors[setting]):.6g}")


def offset(found):
    """Mean input-referred offset of samples with the inputs shorted."""
    return float(np.mean([held / setting - vin for _, setting, vin, held in found]))


def startup(folder):
    data = wrdata.read(folder / "startup.txt")
    time, clock, common, level = wrdata.need(data, "time", "vclk", "vcm", "supply")
    vdd = supply()

    # common mode where the SAR reads it, against VDD/2
    rises = clocked.crossings(time, clock, vdd / 2, rising=True)
    reads = rises - 2e-9
    values = clocked.value_at(time, common, reads)
    for instant, value in zip(reads, values):
        print(f"startup: {instant * 1e6:.3f} us, common mode {value * 1e3:.2f} mV")
    settled = clocked.last_exit(reads, values, vdd / 2, 10e-3)
    print(f"time_us = {settled * 1e6:.6g}")

    # constant-gm bias of the second stage against its own final level
    replica = wrdata.need(data, "vrep")
    final = clocked.average(time, replica, time[-1] - 1e-6, time[-1])
    levels = clocked.value_at(time, replica, reads)
    started = clocked.last_exit(reads, levels, final, BIAS_BAND)
    print(f"startup: second-stage bias settles to {final * 1e3:.2f} mV")
    print(f"bias_time_us = {started * 1e6:.6g}")


def power(folder):
    data = wrdata.read(folder / "power.txt")
    time, current, level = wrdata.need(data, "time", "supply_current", "supply")
    vdd = supply()
    average = clocked.average(time, current, 4e-6, 9e-6)
    print(f"power: {average * 1e6:.2f} uA from {vdd:g} V over ten cycles")
    print(f"supply_mw = {average * vdd * 1e3:.6g}")

    # held output after a predecessor of the same and of the opposite sign
    clock, vid, vod, gain0, gain1 = wrdata.need(data, "vclk", "vid", "vod", "g0", "g1")
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=3.9e-6)
    print(f"memory_uv = {1e6 * abs(samples.memory_error(found)):.6g}")

    # first-stage difference left at the end of each track phase
    first_stage = wrdata.need(data, "o1d")
    falls = clocked.crossings(time, clock, vdd / 2, rising=False)
    ends = falls[falls > 3.9e-6] - 2e-9
    if ends.size < 8:
        raise SystemExit(f"power: {ends.size} track phases after start-up, 8 needed")
    left = clocked.value_at(time, first_stage, ends)
    print(f"o1_track_uv = {1e6 * clocked.worst(left):.6g}")


def settling(folder):
    data = wrdata.read(folder / "settling.txt")
    time, clock, vod, common_x, vcmi = wrdata.need(data, "time", "vclk", "vod", "xcm", "vcmi")
    vdd = supply()

    # three long amplify phases, gains 1, 2 and 4
    falls = clocked.crossings(time, clock, vdd / 2, rising=False)
    rises = clocked.crossings(time, clock, vdd / 2, rising=True)
    steps = falls[falls > SETTLED][:3]
    if steps.size != 3 or time[-1] < steps[-1] + LINE_END:
        raise SystemExit(f"settling: {steps.size} amplify phases after {SETTLED * 1e6:g} us, "
                         f"three of {LINE_END * 1e9:g} ns needed")
    for step in steps:
        if np.any((rises > step) & (rises < step + LINE_END)):
            raise SystemExit(f"settling: the amplify phase at {step * 1e6:.3f} us ends within {LINE_END * 1e9:g} ns")

    # X common mode 200 ns into each amplify phase
    for setting, fall in zip((1, 2, 4), steps):
        shift = clocked.value_at(time, common_x - vcmi, fall + 200e-9)
        print(f"x_cm_gain{setting}_mv = {shift * 1e3:.6g}")

    # each step against its value 400 ns into the phase, over 20 time constants
    for setting, step in zip((1, 2, 4), steps):
        early = clocked.value_at(time, vod, step + 200e-9)
        final = clocked.value_at(time, vod, step + 400e-9)
        name = "error_uv" if setting == 4 else f"error_gain{setting}_uv"
        print(f"settling: gain {setting} step to {final * 1e3:.3f} mV, {early * 1e3:.4f} mV at 200 ns")
        print(f"{name} = {abs(early - final) * 1e6:.6g}")

    # read each step against a line fitted from 400 to 700 ns as well
    # Junction leakage at 125 C droops the held output by up to 1 mV/us at
    # 1.14 V, which the 400 ns value takes in. This figure leaves it out and
    # is printed beside the row's.
    for setting, step in zip((1, 2, 4), steps):
        window = (time >= step + 400e-9) & (time <= step + LINE_END)
        if np.count_nonzero(window) < 10:
            raise SystemExit(f"settling: {np.count_nonzero(window)} points from 400 to {LINE_END * 1e9:g} ns "
                             f"into the amplify phase at {step * 1e6:.3f} us, 10 needed")
        slope, start = np.polyfit(time[window] - step, vod[window], 1)
        early = clocked.value_at(time, vod, step + 200e-9)
        name = "error_line_uv" if setting == 4 else f"error_line_gain{setting}_uv"
        print(f"settling: gain {setting} output moves {slope:.1f} uV/us from 400 to {LINE_END * 1e9:g} ns")
        print(f"{name} = {abs(early - (start + slope * 200e-9)) * 1e6:.6g}")


def thd(folder):
    data = wrdata.read(folder / "thd.txt")
    time, clock, vid, vod, gain0, gain1 = wrdata.need(data, "time", "vclk", "vid", "vod", "g0", "g1")
    vdd = supply()

    # take the 64 samples of the tone and read its spectrum
    found = samples.held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=TONE_START)
    if len(found) < TONE_SAMPLES:
        raise SystemExit(f"thd: {len(found)} samples of the tone, {TONE_SAMPLES} needed")
    held = [sample[3] for sample in found[:TONE_SAMPLES]]
    result = spectrum.figures(held, TONE_CYCLES)
    print(f"thd: {TONE_CYCLES} cycles in {TONE_SAMPLES} samples, held amplitude "
          f"{(max(held) - min(held)) / 2 * 1e3:.2f} mV")
    for order, level in result["harmonics_dbc"].items():
        print(f"hd{order}_dbc = {level:.6g}")
    print(f"thd_dbc = {result['thd_dbc']:.6g}")
    print(f"sndr_db = {result['sndr_db']:.6g}")


def input_current(folder):
    data = wrdata.read(folder / "input_current.txt")
    time, clock = wrdata.need(data, "time", "vclk")
    vdd = supply()

    # last track phase at each level: each pin at one end of its range, then the other
    falls = clocked.crossings(time, clock, vdd / 2, rising=False)
    ends = [fall for fall in falls if fall < LEVEL_CHANGE][-1:] + [fall for fall in falls if fall > LEVEL_CHANGE][-1:]
    if len(ends) != 2 or ends[0] < LEVEL_CHANGE - 3 * PERIOD or ends[1] < LEVEL_CHANGE + 2 * PERIOD:
        raise SystemExit(f"input_current: track phases end at {[round(end * 1e6, 3) for end in falls]} us, "
                         f"so the record lacks a settled track phase at each level")
    currents, lags = [], []
    for end in ends:
        for side in ("p", "n"):
            pin, current, well = wrdata.need(data, f"vin_{side}", f"iin_{side}", f"well_{side}")
            level = clocked.value_at(time, pin, end)
            drawn = clocked.average(time, current, end - CURRENT_WINDOW, end)
            lag = clocked.value_at(time, well - pin, end)
            print(f"input_current: {end * 1e6:.3f} us, pin {side} at {level:.3f} V, "
                  f"{drawn * 1e9:.3f} nA over the last {CURRENT_WINDOW * 1e9:g} ns, well {lag * 1e3:+.3f} mV from the pin")
            currents.append(drawn)
            lags.append(lag)
    print(f"current_ua = {abs(clocked.worst(currents)) * 1e6:.6g}")
    print(f"well_lag_mv = {abs(clocked.worst(lags)) * 1e3:.6g}")


def logged(folder, log, name):
    """A figure that a deck printed as 'name = value' in its log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", (folder / log).read_text())
    if not found:
        raise SystemExit(f"post: {log} holds no {name}")
    return float(found[-1])


def track_parasitic(folder, unit, gain=1):
    """Cp at X in the held track phase: one side's capacitance, from the two in series, less Cs and Cf."""
    side = logged(folder, "track.log", "x_pf") * 1e-12
    array = (8 + 8 / gain) * unit
    if not math.isfinite(side) or not array < side < array + PARASITIC_CEILING:
        raise SystemExit(f"post: X reads {side * 1e12:.4g} pF a side in the track phase, "
                         f"against {array * 1e12:.4g} pF of Cs and Cf")
    return side - array


def noise_figures(folder, gain=1):
    """Input-referred noise at one gain; the stage split is read at gain 1 alone."""
    data = wrdata.read(folder / "noise.txt")
    frequency, density = wrdata.need(data, "frequency", "onoise_spectrum")
    celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if celsius != celsius:
        raise SystemExit("post: SIGNOFF_TEMP is not set")
    suffix = "" if gain == 1 else f"_gain{gain}"

    # amplify phase from .noise, sampled charge from kT/C of the array in the held track phase
    amplify = noise.integrate(frequency, density) / gain
    unit = logged(folder, "track.log", "unit_ff") * 1e-15
    parasitic = track_parasitic(folder, unit, gain)
    sampled = noise.sampled_input_rms(8 * unit, 8 * unit / gain, parasitic, celsius)
    total = noise.combine(sampled, amplify)
    print(f"noise: gain {gain}, unit capacitor {unit * 1e15:.1f} fF at {celsius:g} C")
    print(f"cp{suffix}_ff = {parasitic * 1e15:.6g}")
    print(f"sampled{suffix}_uv = {sampled * 1e6:.6g}")
    print(f"amplify{suffix}_uv = {amplify * 1e6:.6g}")
    print(f"sampled_share{suffix}_pct = {100 * (sampled / BUDGET) ** 2:.6g}")
    print(f"input{suffix}_uv = {total * 1e6:.6g}")
    if gain != 1:
        return

    # split the amplify phase with each OTA stage made noiseless in turn
    shares = {}
    for stage in ("first", "second"):
        quiet_data = wrdata.read(folder / f"noise_{stage}_quiet.txt")
        quiet_frequency, quiet_density = wrdata.need(quiet_data, "frequency", "onoise_spectrum")
        if not np.array_equal(quiet_frequency, frequency):
            raise SystemExit(f"post: the {stage}-stage noiseless sweep differs from the full one")
        quiet = noise.integrate(quiet_frequency, quiet_density)
        shares[stage] = amplify ** 2 - quiet ** 2
        if shares[stage] < -SPLIT_TOLERANCE * amplify ** 2:
            raise SystemExit(f"post: {quiet * 1e6:.3f} uV with the {stage} stage noiseless, "
                             f"above the {amplify * 1e6:.3f} uV of the full run")
    rest = amplify ** 2 - shares["first"] - shares["second"]
    if rest < -SPLIT_TOLERANCE * amplify ** 2:
        raise SystemExit("post: the two stages add up to more than the amplify phase")
    print(f"first_stage_uv = {math.sqrt(max(shares['first'], 0.0)) * 1e6:.6g}")
    print(f"second_stage_uv = {math.sqrt(max(shares['second'], 0.0)) * 1e6:.6g}")
    print(f"other_uv = {math.sqrt(max(rest, 0.0)) * 1e6:.6g}")


def loop_margin(folder, prefix):
    voltage = wrdata.read(folder / f"{prefix}_voltage.txt")
    current = wrdata.read(folder / f"{prefix}_current.txt")
    frequency = wrdata.need(voltage, "frequency")
    if not np.array_equal(frequency, wrdata.need(current, "frequency")):
        raise SystemExit(f"post: {prefix} voltage and current sweeps differ")
    tv, ti = loop.ratios(wrdata.need_complex(voltage, "vx"), wrdata.need_complex(voltage, "vy"),
                         wrdata.need_complex(current, "ix"), wrdata.need_complex(current, "iy"))
    return loop.phase_margin(frequency, loop.loop_gain(tv, ti))


def stability_figures(folder, suffix=""):
    """Margins of the loops in one state; suffix names a gain other than 1.

    The first-stage common-mode loop is read at gain 1 alone. At the other
    gains its phase already turns by about 120 degrees between 1 and 3 kHz,
    at the start of the sweep, so the unwrap has no clean start.
    """
    loops = (("dm", "pm_dm"), ("cm", "pm_cm"), ("cm1", "pm_inner"))
    for prefix, name in loops if not suffix else loops[:2]:
        margin, unity = loop_margin(folder, prefix)
        print(f"stability: {prefix} loop{suffix.replace('_', ' at ')} crosses unity at {unity / 1e6:.3f} MHz")
        print(f"{name}{suffix}_deg = {margin:.6g}")


BUDGET = 150e-6
HOLD_LIMIT_MV = 5.0
BIAS_BAND = 5e-3
SHORTED = 1e-3
SPLIT_TOLERANCE = 1e-3
PARASITIC_CEILING = 5e-12


PERIOD = 500e-9
SETTLED = 7.9e-6
LINE_END = 700e-9
TONE_START = 10.4e-6
TONE_SAMPLES = 64
TONE_CYCLES = 31
LEVEL_CHANGE = 6.6e-6
CURRENT_WINDOW = 50e-9
BENCHES = {"agreement": agreement, "calibration": calibration, "startup": startup, "power": power,
           "settling": settling, "thd": thd, "input_current": input_current}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    BENCHES[argv[1]](folder)


if __name__ == "__main__":
    main(sys.argv)
