# Model parameters from block runs, and runs of the model

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius

from . import noise, spectrum, switch, twopass, wrdata

UNITS_SAMPLING = 8
UNITS_FEEDBACK = {1: 8, 2: 4, 4: 2}
AMPLIFY_TIME = 200e-9
TRANSFER_ORDER = 5
SWITCH_ORDER = 8
STEP_PHASES = {1: (0.35e-6, 0.75e-6), 2: (1.0e-6, 1.4e-6), 4: (1.65e-6, 2.05e-6)}
STEP_START = 2.7e-9
STEP_LOW, STEP_HIGH = 1e-3, 0.1
TRIM_CODES = (32, 31, 33, 16, 48, 0, 63, 24, 40)
TRIM_HOLD = 150e-9
COMMON_LIMIT_MV = 5.0

TONE_SAMPLES = 1024
TONE_CYCLES = 497
TONE_AMPLITUDE = 0.4
SAMPLE_RATE = 2e6
COMMON_MODE = 0.6

# The testbench comes first: its timescale then holds for the files after it.
MODEL_SOURCES = ("model/testbench.sv", "rtl/calibration.sv", "model/offset_loop.sv", "model/input_switch.sv",
                 "model/amplifier.sv", "model/filsa.sv")
PARAMETER_FILE = "model_parameters.svh"
DECKS = {"switch": "bench/switch.spice", "amplifier": "bench/model/amplifier.spice",
         "step": "bench/model/step.spice"}


class ModelError(ValueError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run this bench through signoff")
    return value


class Corner:
    """The corner's header, cells and folder, as signoff gives them to a command."""

    def __init__(self):
        self.root = Path.cwd()
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.celsius = float(environment("SIGNOFF_TEMP"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.name = environment("SIGNOFF_CORNER")
        self.cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.supplied = set(name.lower() for name in twopass.SUBCKT.findall(Path(self.netlist).read_text()))

    def simulate(self, name, deck):
        """Run one deck through the corner's header and cells; any error in its log fails the bench."""
        circuit, control = twopass.body(self.root / deck, self.root, self.supplied)
        text = "\n".join([f"* Filsa {name}", f".include {self.netlist}", f".include {self.cells}",
                          circuit, f".include {self.header}", control, ".end", ""])
        return twopass.run(self.folder, name, text)


# Block figures

def logged(log, name):
    """The last value that a deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise ModelError(f"the log holds no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is {found[-1]}")
    return value


def transfer_fit(output, needed, order=TRANSFER_ORDER):
    """Polynomial of the OTA input against its output, zero at zero output, lowest order first.

    `needed` is the differential input that holds each output level; its value
    at zero output is the offset, which the trim fit carries instead.
    """
    output = np.asarray(output, dtype=float)
    needed = np.asarray(needed, dtype=float)
    if output.size < order + 3 or output.shape != needed.shape:
        raise ModelError(f"{output.size} transfer points, {order + 3} needed")
    if np.any(np.diff(output) <= 0):
        raise ModelError("the output levels of the transfer do not rise")
    if output[0] > -0.5 or output[-1] < 0.5:
        raise ModelError(f"the transfer spans {output[0]:g} to {output[-1]:g} V, not the 1 V full scale")
    centre = float(np.interp(0.0, output, needed))
    powers = np.vstack([output ** power for power in range(1, order + 1)]).T
    coefficients, *_ = np.linalg.lstsq(powers, needed - centre, rcond=None)
    if coefficients[0] <= 0:
        raise ModelError(f"the transfer slope {coefficients[0]:g} is not positive, so the loop is not negative")
    residual = float(np.max(np.abs(powers @ coefficients - (needed - centre))))
    return [0.0, *coefficients], residual


def transfer_table(folder):
    """Output and OTA input of both sweeps from zero, joined in rising order."""
    rise = wrdata.need(wrdata.read(folder / "amplifier_rise.txt"), "output_v", "input_v")
    fall = wrdata.need(wrdata.read(folder / "amplifier_fall.txt"), "output_v", "input_v")
    output = np.concatenate((fall[0][::-1], rise[0][1:]))
    needed = np.concatenate((fall[1][::-1], rise[1][1:]))
    return output, needed


def code_outputs(time, output, codes=TRIM_CODES, hold=TRIM_HOLD, before=5e-9):
    """Output at the end of each code of the trim transient."""
    ends = [(index + 1) * hold - before for index in range(len(codes))]
    if time[0] > 0 or time[-1] < ends[-1]:
        raise ModelError(f"the trim transient spans {time[0]:g} to {time[-1]:g} s, not {ends[-1]:g} s")
    return np.interp(ends, time, output)


def trim_fit(codes, offsets):
    """Offset at mid-code and the step of one code, from the offset at several codes."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if codes.size < 3 or codes.shape != offsets.shape:
        raise ModelError(f"{codes.size} trim codes, 3 needed")
    slope, middle = np.polyfit(codes - 31.5, offsets, 1)
    step = -slope
    if step <= 0:
        raise ModelError(f"a higher trim code moves the offset by {-step:g} V, so its sign is wrong")
    residual = float(np.max(np.abs(middle - step * (codes - 31.5) - offsets)))
    if residual > 0.2 * step:
        raise ModelError(f"the trim offsets leave a line by {residual * 1e6:.3f} uV, over a fifth of a step")
    return float(middle), float(step)


def step_figures(time, output, start, stop, low=STEP_LOW, high=STEP_HIGH):
    """Slew rate and linear time constant of one closed-loop step from zero.

    The final value is the output at the end of the phase. The time constant is
    taken between the errors `high` and `low` of the final value, where the
    response is linear. The slew rate is the steepest slope toward the final
    value once the output has turned and come back across its reset level.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise ModelError(f"{np.count_nonzero(inside)} points between {start:g} and {stop:g} s, 20 needed")
    phase_time, phase_output = time[inside], output[inside]
    final = phase_output[-1]
    if abs(final) < 0.1:
        raise ModelError(f"the step ends at {final:g} V, too small to fit")
    tail = phase_output[int(0.9 * phase_output.size):]
    if np.ptp(tail) > low * abs(final):
        raise ModelError(f"the step still moves {np.ptp(tail) * 1e3:.3f} mV in the last tenth of its phase")
    error = np.abs(phase_output - final) / abs(final)
    late = [np.flatnonzero(error > level) for level in (high, low)]
    if late[0].size == 0 or late[1].size == 0 or late[1][-1] + 1 >= error.size:
        raise ModelError("the step never leaves its fit window")
    crossings = []
    for level, above in zip((high, low), late):
        index = above[-1]
        fraction = (error[index] - level) / (error[index] - error[index + 1])
        crossings.append(phase_time[index] + fraction * (phase_time[index + 1] - phase_time[index]))
    tau = (crossings[1] - crossings[0]) / math.log(high / low)

    # Skip the feedthrough kick at the start of the phase
    # The switching charge first drives the output the wrong way, faster than
    # the OTA can slew, and its recovery need not be slew-limited either, so
    # the search starts once the output is back across zero, its reset level,
    # or across its starting level if that is higher.
    toward = math.copysign(1.0, final) * phase_output
    if toward[0] >= 0.5 * abs(final):
        raise ModelError(f"the step starts at {phase_output[0]:g} V, not near zero")
    halfway = int(np.flatnonzero(toward >= 0.5 * abs(final))[0])
    turn = int(np.argmin(toward[:halfway + 1]))
    back = turn + int(np.flatnonzero(toward[turn:] >= max(toward[0], 0.0))[0])
    slope = np.diff(toward[back:]) / np.diff(phase_time[back:])
    slew = float(np.max(slope))
    if not tau > 0 or not slew > 0:
        raise ModelError(f"time constant {tau:g} s and slew rate {slew:g} V/s are not positive")
    return slew, tau, final


def switch_fit(table, order=SWITCH_ORDER):
    """Polynomials of each side's lag tau(v) and static error e(v) from the source, about the common mode.

    Each is a list of coefficients, lowest order first, keyed by side and then
    by "tau" or "static".
    """
    level = table["level"] - COMMON_MODE
    fits = {}
    for side, (_, _, plate, _, error) in switch.SIDES.items():
        fits[side] = {"tau": list(np.polynomial.polynomial.polyfit(level, table[plate], order)),
                      "static": list(np.polynomial.polynomial.polyfit(level, table[error], order))}
    return fits


def sampled_noise(unit, parasitic, celsius):
    """Input-referred rms of the charge sampled on the array, 2 kT (Cs + Cf + Cp) / Cs^2."""
    kelvin = celsius + zero_Celsius
    sampling = UNITS_SAMPLING * unit
    return math.sqrt(2 * BOLTZMANN * kelvin * (2 * sampling + parasitic)) / sampling


# Block runs

def block_runs(corner):
    """Every model parameter at the corner, printed as it is found."""
    found = {}

    # input switch
    corner.simulate("switch", DECKS["switch"])
    try:
        table = switch.read_table(corner.folder / "switch.txt")
    except (wrdata.WrdataError, switch.SwitchError) as error:
        raise SystemExit(f"model: {error}") from None
    fits = switch_fit(table)
    for side in ("positive", "negative"):
        for part in ("tau", "static"):
            for power, value in enumerate(fits[side][part]):
                found[f"switch_{part}_{side}_{power}"] = value
    middle = int(np.argmin(np.abs(table["level"] - COMMON_MODE)))
    print(f"model: switch on-resistance {table['rp'].min():.3f} to {table['rp'].max():.3f} ohm, "
          f"{table['cp'][middle] * 1e12:.3f} pF at {COMMON_MODE} V")
    print(f"model: plate lags its source by {table['tau_p'].min() * 1e12:.3f} to "
          f"{table['tau_p'].max() * 1e12:.3f} ps and sits {table['static_p'].min() * 1e6:.3f} to "
          f"{table['static_p'].max() * 1e6:.3f} uV from it at DC")
    fine = np.linspace(table["level"][0], table["level"][-1], 201)
    fitted = {"level": fine}
    for side, (_, _, plate, _, error) in switch.SIDES.items():
        fitted[plate] = np.polynomial.polynomial.polyval(fine - COMMON_MODE, fits[side]["tau"])
        fitted[error] = np.polynomial.polynomial.polyval(fine - COMMON_MODE, fits[side]["static"])
    print(f"model: switch third harmonic {switch.dbc(switch.harmonics(table)[2]):.2f} dBc from the table, "
          f"{switch.dbc(switch.harmonics(fitted)[2]):.2f} dBc from the fitted polynomials")
    print(f"switch_tau_ps = {table['tau_p'][middle] * 1e12:.6g}")
    print(f"switch_spread_ohm = {switch.spread(table)[0]:.6g}")
    print(f"switch_static_uv = {abs(switch.largest(table)[0]) * 1e6:.6g}")

    # amplifier in the amplify phase at gain 1, from an operating point at the output common mode
    log = corner.simulate("amplifier", DECKS["amplifier"])
    common_error = logged(log, "common_error_mv")
    if abs(common_error) > COMMON_LIMIT_MV:
        raise ModelError(f"the amplifier deck's operating point leaves the output common mode "
                         f"{common_error:.3f} mV from vcmo, over {COMMON_LIMIT_MV} mV, so it is a false state")
    output, needed = transfer_table(corner.folder)
    coefficients, residual = transfer_fit(output, needed)
    for power, value in enumerate(coefficients):
        found[f"ota_input_{power}"] = value
    gains = 1 / np.gradient(needed, output)
    print(f"model: OTA transfer residual {residual * 1e6:.3f} uV")
    for level, gain in zip(output, gains):
        print(f"model: OTA output {level * 1e3:8.2f} mV, input {np.interp(level, output, needed) * 1e6:9.3f} uV, "
              f"gain {20 * math.log10(abs(gain)):.2f} dB")
    inner = gains[np.abs(output) <= 0.4 + 1e-9]
    print(f"ota_gain_db = {20 * math.log10(1 / coefficients[1]):.6g}")
    print(f"ota_gain_ratio = {float(np.max(inner) / np.min(inner)):.6g}")

    unit = logged(log, "unit_ff") * 1e-15
    side_p, side_n = logged(log, "x_p_pf") * 1e-12, logged(log, "x_n_pf") * 1e-12
    parasitic = (side_p + side_n) / 2 - (UNITS_SAMPLING + UNITS_FEEDBACK[1]) * unit
    if not 0 < parasitic < 5e-12:
        raise SystemExit(f"model: Cp of {parasitic * 1e12:.3f} pF at X is not credible")
    found["unit_capacitance"], found["parasitic_capacitance"] = unit, parasitic
    print(f"unit_ff = {unit * 1e15:.6g}")
    print(f"cp_ff = {parasitic * 1e15:.6g}")

    # offset at code 32 from the transfer, each other code from its output step over the noise gain
    noise_gain = (UNITS_SAMPLING * unit + UNITS_FEEDBACK[1] * unit + parasitic) / (UNITS_FEEDBACK[1] * unit)
    time, stepped = wrdata.need(wrdata.read(corner.folder / "amplifier_codes.txt"), "time", "code_output_v")
    outputs = code_outputs(time, stepped)
    offsets = -float(np.interp(0.0, output, needed)) + (outputs - outputs[0]) / noise_gain
    for code, value in zip(TRIM_CODES, offsets):
        print(f"model: trim code {code:2d}, offset {value * 1e6:9.3f} uV")
    offset, step = trim_fit(TRIM_CODES, offsets)
    found["offset"], found["trim_step"] = offset, step
    print(f"offset_uv = {offset * 1e6:.6g}")
    print(f"trim_step_uv = {step * 1e6:.6g}")

    frequency, density = wrdata.need(wrdata.read(corner.folder / "amplifier_noise.txt"), "frequency", "onoise_spectrum")
    found["amplify_noise"] = noise.integrate(frequency, density)
    found["sampled_noise"] = sampled_noise(unit, parasitic, corner.celsius)
    print(f"amplify_noise_uv = {found['amplify_noise'] * 1e6:.6g}")
    print(f"sampled_noise_uv = {found['sampled_noise'] * 1e6:.6g}")

    # closed-loop steps at each gain
    corner.simulate("step", DECKS["step"])
    data = wrdata.read(corner.folder / "step.txt")
    time, vod = wrdata.need(data, "time", "vod")
    for gain, (start, stop) in STEP_PHASES.items():
        slew, tau, final = step_figures(time, vod, start + STEP_START, stop)
        found[f"slew_rate_{gain}"], found[f"time_constant_{gain}"] = slew, tau
        print(f"model: gain {gain} step to {final * 1e3:.3f} mV")
        print(f"slew_gain{gain}_v_per_us = {slew * 1e-6:.6g}")
        print(f"tau_gain{gain}_ns = {tau * 1e9:.6g}")
    return found


# Model runs

def derived(found, noise_on):
    """Parameters that follow from the block figures, and the switches of this run."""
    unit, parasitic = found["unit_capacitance"], found["parasitic_capacitance"]
    feedback = UNITS_FEEDBACK[1] * unit
    beta = feedback / (UNITS_SAMPLING * unit + feedback + parasitic)
    return {
        "common_mode": COMMON_MODE,
        "amplify_time": AMPLIFY_TIME,
        # the OTA integrates its offset for 250 ns in the calibration, at its gain-1 unity frequency
        "integrator_gain": 250e-9 / (beta * found["time_constant_1"]),
        # the comparator of a corner run has no mismatch, so its offset is zero by symmetry
        "comparator_offset": 0.0,
        "noise_enable": 1 if noise_on else 0,
    }


def write_parameters(path, found, corner_name):
    """The model's parameter file, one localparam a line."""
    lines = [f"// Filsa model parameters at {corner_name}",
             "// Generated by measure/model.py from the block runs of this corner; do not edit.", ""]
    for name, value in found.items():
        if isinstance(value, int):
            lines.append(f"localparam integer {name} = {value};")
        else:
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            lines.append(f"localparam real {name} = {value:.12e};")
    path.write_text("\n".join(lines) + "\n")


def write_stimulus(path, samples):
    """One line a sample: gain code, each input and its slope at the sampling instant."""
    codes = {1: 0, 2: 1, 4: 2}
    with open(path, "w") as stream:
        for gain, vin_p, vin_n, slope_p, slope_n in samples:
            stream.write(f"{codes[gain]} {vin_p:.12e} {vin_n:.12e} {slope_p:.12e} {slope_n:.12e}\n")


def tone_samples(samples=TONE_SAMPLES, cycles=TONE_CYCLES, amplitude=TONE_AMPLITUDE, rate=SAMPLE_RATE):
    """A coherent tone at gain 1, each side half the differential amplitude."""
    omega = 2 * math.pi * cycles / samples * rate
    found = []
    for index in range(samples):
        phase = 2 * math.pi * cycles * index / samples + 0.1
        swing, slope = amplitude / 2 * math.sin(phase), amplitude / 2 * omega * math.cos(phase)
        found.append((1, COMMON_MODE + swing, COMMON_MODE - swing, slope, -slope))
    return found


def read_output(path, expected):
    """Trim code in use, the code that the model's own search found, and (gain, input, held) of each sample."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or not lines[0].startswith("trim_code "):
        raise ModelError(f"{path} holds no trim code")
    words = lines[0].split()
    if len(words) != 4 or words[2] != "search" or not (words[1].isdigit() and words[3].isdigit()):
        raise ModelError(f"{path}:1: '{lines[0]}' is not 'trim_code CODE search CODE'")
    code, searched = int(words[1]), int(words[3])
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4:
            raise ModelError(f"{path}:{number}: {len(words)} fields, 4 needed")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: non-finite value")
        rows.append(({0: 1, 1: 2, 2: 4}[int(values[1])], values[2], values[3]))
    if len(rows) != expected:
        raise ModelError(f"{path}: {len(rows)} samples, {expected} expected")
    return code, searched, rows


def run_model(folder, root, found, samples, corner_name, noise_on, trim_code=None):
    """Compile and run the model on the samples; the trim code in use, the searched one, and each held output.

    The model always runs its own search after reset release. A given
    `trim_code` is then loaded through the logic's override port and held for
    every sample.
    """
    if trim_code is not None and not 0 <= trim_code <= 63:
        raise ModelError(f"trim code {trim_code} is outside 0 to 63")
    parameters = dict(found, **derived(found, noise_on))
    write_parameters(folder / PARAMETER_FILE, parameters, corner_name)
    write_stimulus(folder / "model_stimulus.txt", samples)
    (folder / "model_output.txt").unlink(missing_ok=True)
    sources = [str(root / name) for name in MODEL_SOURCES]
    load = [] if trim_code is None else [f"+trim_code={trim_code}"]
    for command, log in ((["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp", *sources], "model_build.log"),
                         (["vvp", "-n", "model.vvp", *load], "model_run.log")):
        with open(folder / log, "w") as stream:
            done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = (folder / log).read_text(errors="replace")
        errors = [match.group(0).strip() for match in twopass.ERROR.finditer(text)]
        errors += [line.strip() for line in text.splitlines() if re.search(r"(?i)\berror\b|warning", line)]
        if done.returncode or errors:
            raise SystemExit(f"model: {command[0]} failed ({errors[:2] or ['exit code %d' % done.returncode]}); "
                             f"see {folder / log}")
    print((folder / "model_run.log").read_text().strip())
    code, searched, rows = read_output(folder / "model_output.txt", len(samples))
    if trim_code is not None and code != trim_code:
        raise ModelError(f"the model holds trim code {code}, not the loaded {trim_code}")
    if trim_code is None and code != searched:
        raise ModelError(f"the model holds trim code {code}, not its searched {searched}")
    return code, searched, rows


def print_parameters(found):
    for name, value in found.items():
        print(f"model: parameter {name} = {value:.6g}")


def tone(corner):
    """THD of the model on a coherent tone at gain 1 without noise, SNDR with it."""
    found = block_runs(corner)
    print_parameters(found)

    # Run the tone with noise, then keep the record without it in model_output.txt
    print("model: tone with noise")
    _, _, noisy_rows = run_model(corner.folder, corner.root, found, tone_samples(), corner.name, True)
    (corner.folder / "model_output.txt").replace(corner.folder / "model_output_noisy.txt")
    print("model: tone without noise")
    code, _, quiet_rows = run_model(corner.folder, corner.root, found, tone_samples(), corner.name, False)
    print(f"trim_code_model = {code}")

    # Take distortion from the quiet record and SNDR from the noisy one
    quiet = [row[2] for row in quiet_rows]
    noisy = [row[2] for row in noisy_rows]
    result = spectrum.tone_figures(quiet, noisy, TONE_CYCLES)
    print(f"model: {TONE_CYCLES} cycles in {TONE_SAMPLES} samples, held amplitude "
          f"{(max(quiet) - min(quiet)) / 2 * 1e3:.2f} mV")
    for order, level in result["harmonics_dbc"].items():
        print(f"hd{order}_dbc = {level:.6g}")
    print(f"thd_dbc = {result['thd_dbc']:.6g}")
    print(f"thd_noisy_dbc = {result['thd_noisy_dbc']:.6g}")
    print(f"sndr_db = {result['sndr_db']:.6g}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m measure.model")
    try:
        tone(Corner())
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
