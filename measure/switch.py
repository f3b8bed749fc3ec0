# Input switch tracking distortion

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import wrdata

FREQUENCY = 970.7e3
COMMON = 0.6
AMPLITUDE = 0.2
POINTS = 4096
LEVELS = 11
FLOOR_DBC = -300.0
COLUMNS = ("level", "rp", "rn", "cp", "cn")


class SwitchError(ValueError):
    pass


def read_table(path):
    """Levels, on-resistance and charged capacitance of each side, checked."""
    data = wrdata.read(path)
    level, rp, rn, cp, cn = wrdata.need(data, *COLUMNS)
    if len(level) < LEVELS:
        raise SwitchError(f"{path}: {len(level)} input levels, {LEVELS} needed")
    if np.any(np.diff(level) <= 0):
        raise SwitchError(f"{path}: input levels do not rise")
    for name, values in (("rp", rp), ("rn", rn), ("cp", cp), ("cn", cn)):
        if np.any(values <= 0):
            raise SwitchError(f"{path}: {name} holds a value that is not positive")
    return {name: data[name] for name in COLUMNS}


def time_constant(level, resistance, capacitance):
    """tau(v) = R(v) C(v), each interpolated by a cubic spline."""
    resistance_of = CubicSpline(level, resistance)
    capacitance_of = CubicSpline(level, capacitance)
    return lambda volts: resistance_of(volts) * capacitance_of(volts)


def harmonics(table, frequency=FREQUENCY, amplitude=AMPLITUDE, common=COMMON, points=POINTS):
    """Harmonics of the tracked differential tone, as ratios to its fundamental.

    Each side tracks common plus or minus amplitude in opposite phase, and lags
    by tau(v) dv/dt of its own gate.
    """
    level = table["level"]
    if level[0] > common - amplitude or level[-1] < common + amplitude:
        raise SwitchError(f"levels {level[0]:g} to {level[-1]:g} V do not cover "
                          f"{common - amplitude:g} to {common + amplitude:g} V")
    tau_p = time_constant(level, table["rp"], table["cp"])
    tau_n = time_constant(level, table["rn"], table["cn"])

    # sample one period of the tone on each side
    omega = 2 * math.pi * frequency
    phase = 2 * math.pi * np.arange(points) / points
    swing = amplitude * np.sin(phase)
    slope = amplitude * omega * np.cos(phase)
    positive, negative = common + swing, common - swing

    # add the tracking error e = -tau(v) dv/dt, then take the differential sample
    error_p = -tau_p(positive) * slope
    error_n = tau_n(negative) * slope
    tracked = (positive + error_p) - (negative + error_n)

    spectrum = np.abs(np.fft.rfft(tracked)) * 2 / points
    return spectrum[1:] / spectrum[1]


def dbc(ratio):
    return max(20 * math.log10(ratio) if ratio > 0 else FLOOR_DBC, FLOOR_DBC)


def spread(table):
    """Largest spread of R over the table, and the side that has it."""
    spread_p = float(np.ptp(table["rp"]))
    spread_n = float(np.ptp(table["rn"]))
    return (spread_p, "positive") if spread_p >= spread_n else (spread_n, "negative")


def report(table):
    level = table["level"]
    middle = int(np.argmin(np.abs(level - COMMON)))
    for side, resistance, capacitance in (("positive", table["rp"], table["cp"]),
                                          ("negative", table["rn"], table["cn"])):
        print(f"switch: {side} gate {resistance.min():.2f} to {resistance.max():.2f} ohm over "
              f"{level[0]:g} to {level[-1]:g} V, {capacitance[middle] * 1e12:.3f} pF "
              f"at {level[middle]:g} V, tau {resistance[middle] * capacitance[middle] * 1e12:.2f} ps")

    ratios = harmonics(table)
    print(f"switch: tone {FREQUENCY / 1e3:g} kHz, {4 * AMPLITUDE:g} Vpp differential, "
          f"second harmonic {dbc(ratios[1]):.1f} dBc, fifth {dbc(ratios[4]):.1f} dBc")
    widest, side = spread(table)
    print(f"switch: widest spread on the {side} side")
    print(f"hd3_dbc = {dbc(ratios[2]):.6g}")
    print(f"r_spread_ohm = {widest:.6g}")


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: python3 -m measure.switch [TABLE]")
    path = Path(argv[1]) if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "switch.txt"
    try:
        report(read_table(path))
    except (wrdata.WrdataError, SwitchError) as error:
        raise SystemExit(f"switch: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
