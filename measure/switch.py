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
LEVELS = 21
FLOOR_DBC = -300.0
SIDES = {"positive": ("rp", "cp", "tau_p", "pin_p", "static_p"),
         "negative": ("rn", "cn", "tau_n", "pin_n", "static_n")}
COLUMNS = ("level", "rp", "rn", "cp", "cn", "tau_p", "tau_n", "pin_p", "pin_n", "static_p", "static_n")
POSITIVE = ("rp", "rn", "cp", "cn", "tau_p", "tau_n", "pin_p", "pin_n")


class SwitchError(ValueError):
    pass


def read_table(path):
    """Levels, and each side's resistance, capacitance, lags and static error, checked."""
    data = wrdata.read(path)
    columns = dict(zip(COLUMNS, wrdata.need(data, *COLUMNS)))
    level = columns["level"]
    if len(level) < LEVELS:
        raise SwitchError(f"{path}: {len(level)} input levels, {LEVELS} needed")
    if np.any(np.diff(level) <= 0):
        raise SwitchError(f"{path}: input levels do not rise")
    for name in POSITIVE:
        if np.any(columns[name] <= 0):
            raise SwitchError(f"{path}: {name} holds a value that is not positive")

    # The plate is one gate further from the source than its pin
    for side, (_, _, plate, pin, _) in SIDES.items():
        if np.any(columns[plate] <= columns[pin]):
            raise SwitchError(f"{path}: the {side} plate does not lag its pin ({plate} against {pin})")
    return columns


def curve(level, values):
    return CubicSpline(level, values)


def tracked(table, frequency=FREQUENCY, amplitude=AMPLITUDE, common=COMMON, points=POINTS,
            lag=True, static=True):
    """One period of the differential plate voltage, sampled from phase zero.

    Each side tracks common plus or minus amplitude sin(phase) from its source.
    Its plate sits at the source plus the static error e(v), less the lag
    tau(v) dv/dt, both taken from the source.
    """
    level = table["level"]
    if level[0] > common - amplitude or level[-1] < common + amplitude:
        raise SwitchError(f"levels {level[0]:g} to {level[-1]:g} V do not cover "
                          f"{common - amplitude:g} to {common + amplitude:g} V")

    # sample one period of the tone on each side
    omega = 2 * math.pi * frequency
    phase = 2 * math.pi * np.arange(points) / points
    swing = amplitude * np.sin(phase)
    slope = amplitude * omega * np.cos(phase)
    sources = {"positive": (common + swing, slope), "negative": (common - swing, -slope)}

    # add each plate's errors, then take the differential sample
    plates = {}
    for side, (volts, rate) in sources.items():
        _, _, plate, _, error = SIDES[side]
        plates[side] = volts.copy()
        if static:
            plates[side] += curve(level, table[error])(volts)
        if lag:
            plates[side] -= curve(level, table[plate])(volts) * rate
    return plates["positive"] - plates["negative"]


def harmonics(table, frequency=FREQUENCY, amplitude=AMPLITUDE, common=COMMON, points=POINTS,
              lag=True, static=True):
    """Harmonics of the tracked differential tone, as ratios to its fundamental."""
    samples = tracked(table, frequency, amplitude, common, points, lag, static)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    return spectrum[1:] / spectrum[1]


def dbc(ratio):
    return max(20 * math.log10(ratio) if ratio > 0 else FLOOR_DBC, FLOOR_DBC)


def spread(table, positive="rp", negative="rn"):
    """Largest spread of one quantity over the table, and the side that has it."""
    spread_p = float(np.ptp(table[positive]))
    spread_n = float(np.ptp(table[negative]))
    return (spread_p, "positive") if spread_p >= spread_n else (spread_n, "negative")


def largest(table, positive="static_p", negative="static_n"):
    """Largest magnitude of one quantity over the table, with its sign, and the side that has it."""
    found_p = table[positive][int(np.argmax(np.abs(table[positive])))]
    found_n = table[negative][int(np.argmax(np.abs(table[negative])))]
    return (float(found_p), "positive") if abs(found_p) >= abs(found_n) else (float(found_n), "negative")


def report(table):
    level = table["level"]
    middle = int(np.argmin(np.abs(level - COMMON)))
    for side, (resistance, capacitance, plate, pin, error) in SIDES.items():
        print(f"switch: {side} gate {table[resistance].min():.2f} to {table[resistance].max():.2f} ohm over "
              f"{level[0]:g} to {level[-1]:g} V, {table[capacitance][middle] * 1e12:.3f} pF at {level[middle]:g} V")
        print(f"switch: {side} plate lags its source by {table[plate].min() * 1e12:.2f} to "
              f"{table[plate].max() * 1e12:.2f} ps, of which the source to the pin "
              f"{table[pin][middle] * 1e12:.2f} ps at {level[middle]:g} V")
        print(f"switch: {side} plate sits {table[error].min() * 1e6:.3f} to {table[error].max() * 1e6:.3f} uV "
              f"from its source at DC")

    ratios = harmonics(table)
    lag_only = harmonics(table, static=False)
    static_only = harmonics(table, lag=False)
    print(f"switch: tone {FREQUENCY / 1e3:g} kHz, {4 * AMPLITUDE:g} Vpp differential, "
          f"second harmonic {dbc(ratios[1]):.1f} dBc, fifth {dbc(ratios[4]):.1f} dBc, "
          f"seventh {dbc(ratios[6]):.1f} dBc")
    print(f"switch: third harmonic of the lag alone {dbc(lag_only[2]):.2f} dBc, "
          f"of the DC offset alone {dbc(static_only[2]):.2f} dBc")
    widest, side = spread(table)
    lag_spread, lag_side = spread(table, "tau_p", "tau_n")
    error, error_side = largest(table)
    print(f"switch: widest resistance spread on the {side} side, widest lag spread on the {lag_side} side, "
          f"largest DC offset on the {error_side} side")
    print(f"hd3_dbc = {dbc(ratios[2]):.6g}")
    print(f"r_spread_ohm = {widest:.6g}")
    print(f"tau_spread_ps = {lag_spread * 1e12:.6g}")
    print(f"static_uv = {abs(error) * 1e6:.6g}")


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
