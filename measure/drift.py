# Offset drift with the trim code held

import sys
from pathlib import Path

import numpy as np

from . import post, samples, twopass, wrdata

CELLS = "sg13g2_stdcell.spice"
# Samples count from 2.7 us after the code lands, 5.5 cycles, in the runs at either end
SETTLED_AFTER = 2.7e-6
RUNS = {"room": 27, "cold": -40, "hot": 125}


def read_code(time, bits, vdd, instant):
    """The trim code on the readback pins at one instant; every pin must sit at a rail."""
    code = 0
    for bit, line in enumerate(bits):
        value = float(np.interp(instant, time, line))
        if abs(value - vdd / 2) < 0.3 * vdd:
            raise ValueError(f"readback bit {bit} at {value:.3f} V is at no logic level")
        code |= (value > vdd / 2) << bit
    return code


def offset_uv(found):
    """Mean input-referred offset of shorted-input samples at gain 1, in uV."""
    if len(found) < 2:
        raise ValueError(f"{len(found)} shorted samples, 2 needed")
    return 1e6 * float(np.mean([held / gain - vin for _, gain, vin, held in found]))


def figures(folder, vdd):
    """Code of each run, and the offset and its trend in the runs at either end.

    The 27 C run ends just after DONE, so it gives the code only; the offset
    at 27 C is the calibration bench's.
    """
    found = {}
    for name in RUNS:
        data = wrdata.read(folder / f"drift_{name}.txt")
        time, clock, vid, vod, done, *bits = wrdata.need(
            data, "time", "vclk", "vid", "vod", "vdone", *(f"code{bit}" for bit in range(6)))
        landed = samples.first_rise(time, done, vdd / 2, "done")
        if name == "room":
            found[name] = (read_code(time, bits, vdd, time[-1]), None, None)
            continue
        zero = np.zeros_like(time)
        taken = samples.held_samples(time, clock, vid, vod, zero, zero, vdd, after=landed + SETTLED_AFTER)
        for instant, _, vin, held in taken:
            print(f"drift: {name} {instant * 1e6:.3f} us, input {vin * 1e6:.1f} uV, held {held * 1e6:.1f} uV")
        found[name] = (read_code(time, bits, vdd, time[-1]), offset_uv(taken), trend_uv(taken))
    return found


def trend_uv(found):
    """Change of the input-referred offset from the first sample to the last, in uV."""
    if len(found) < 2:
        raise ValueError(f"{len(found)} shorted samples, 2 needed")
    first, last = found[0], found[-1]
    return 1e6 * ((last[3] / last[1] - last[2]) - (first[3] / first[1] - first[2]))


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m measure.drift")
    root = Path.cwd()
    folder = Path(twopass.environment("SIGNOFF_DIR"))
    header, netlist = twopass.environment("SIGNOFF_HEADER"), twopass.environment("SIGNOFF_NETLIST")
    cells = Path(twopass.environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice" / CELLS
    supplied = set(name.lower() for name in twopass.SUBCKT.findall(Path(netlist).read_text()))
    circuit, control = twopass.body(root / "bench" / "drift.spice", root, supplied)

    # calibrate at 27 C, then hold the code read back at both temperature ends
    print("drift: one session, calibration at 27 C then the code held at -40 C and 125 C")
    start = ["* Filsa drift", f".include {netlist}", f".include {cells}"]
    twopass.run(folder, "drift", "\n".join(start + [circuit, f".include {header}", control, ".end", ""]))

    found = figures(folder, post.supply())
    code = found["room"][0]
    for name, (held, _, _) in found.items():
        if held != code:
            raise SystemExit(f"drift: code {held} read back in the {name} run, {code} found at 27 C")
    print(f"trim_code = {code}")
    print(f"offset_cold_uv = {found['cold'][1]:.6g}")
    print(f"offset_hot_uv = {found['hot'][1]:.6g}")
    for name in ("cold", "hot"):
        print(f"trend_{name}_uv = {found[name][2]:.6g}")


if __name__ == "__main__":
    main(sys.argv)
