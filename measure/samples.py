# Held samples of the sample-and-hold

import numpy as np

from . import clocked

GAIN_CODES = {(0, 0): 1, (1, 0): 2, (0, 1): 4}


def held_samples(time, clock, vid, vod, gain0, gain1, vdd, after=0.0, before=2e-9):
    """Each sample as (sampling instant, gain, input, held output).

    The input is taken at the falling clock edge that samples it and the output
    a time `before` ahead of the next rising edge, where the SAR reads it. Only
    samples taken after `after` are kept.
    """
    level = vdd / 2
    falls = clocked.crossings(time, clock, level, rising=False)
    rises = clocked.crossings(time, clock, level, rising=True)
    samples = []
    for fall in falls[falls > after]:
        later = rises[rises > fall]
        if later.size == 0:
            break
        read = later[0] - before
        bits = tuple(int(clocked.value_at(time, pin, fall) > level) for pin in (gain0, gain1))
        if bits not in GAIN_CODES:
            raise ValueError(f"gain pins {bits} at {fall:.4g} s select no built gain")
        samples.append((fall, GAIN_CODES[bits], float(clocked.value_at(time, vid, fall)),
                        float(clocked.value_at(time, vod, read))))
    if not samples:
        raise ValueError(f"no complete sample after {after:.4g} s")
    return samples


def first_rise(time, signal, level, name):
    """The first rising crossing of a flag, which must exist."""
    found = clocked.crossings(time, signal, level, rising=True)
    if found.size == 0:
        raise ValueError(f"{name} never rises through {level:g} V")
    return float(found[0])


def ramp_error_pct(samples, full_scale=1.0):
    """Largest held error against gain times input, in percent of full scale."""
    errors = [held - gain * vin for _, gain, vin, held in samples]
    return 100 * clocked.worst(errors) / full_scale


def gain_errors_pct(samples):
    """{gain: error in percent} from the two most distant inputs at each gain."""
    found = {}
    for gain in sorted({sample[1] for sample in samples}):
        chosen = [sample for sample in samples if sample[1] == gain]
        low = min(chosen, key=lambda sample: sample[2])
        high = max(chosen, key=lambda sample: sample[2])
        if high[2] - low[2] < 0.1 / gain:
            raise ValueError(f"gain {gain} has no two inputs far enough apart")
        measured = (high[3] - low[3]) / (high[2] - low[2])
        found[gain] = 100 * (measured / gain - 1)
    return found


def memory_error(samples):
    """Largest change of a held level with the sign of the sample before it.

    Each level (plus and minus) must occur after a predecessor of its own sign
    and after one of the opposite sign; the error is the worst difference of
    their mean held outputs.
    """
    groups = {}
    for previous, current in zip(samples, samples[1:]):
        if previous[1] != current[1]:
            continue
        key = (current[2] > 0, previous[2] > 0)
        groups.setdefault(key, []).append(current[3])
    differences = []
    for sign in (True, False):
        same, opposite = groups.get((sign, sign)), groups.get((sign, not sign))
        if not same or not opposite:
            raise ValueError("memory needs each level after a predecessor of both signs")
        differences.append(float(np.mean(same) - np.mean(opposite)))
    return clocked.worst(differences)
