# Bench figure tests

import math

import numpy as np
import pytest

from measure import post, twopass, wrdata

BOLTZMANN = 1.380649e-23


def write_wrdata(path, columns):
    """A file in the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    """The 'name = value' lines that a bench printed."""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value and " " not in name:
            found[name] = float(value)
    return found


def rc_density(frequency, resistance=10e3, capacitance=1e-12, celsius=27.0):
    kelvin = celsius + 273.15
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance) / np.sqrt(1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)


def write_noise(folder, total=1.0, first_quiet=0.6, second_quiet=0.8):
    """Full and stage-noiseless sweeps, each an RC density scaled in power."""
    frequency = np.logspace(0, 12, 1201)
    for name, power in (("noise", total), ("noise_first_quiet", first_quiet), ("noise_second_quiet", second_quiet)):
        write_wrdata(folder / f"{name}.txt",
                     {"frequency": frequency, "onoise_spectrum": np.sqrt(power) * rc_density(frequency)})


def write_track(folder, unit_ff=500.0, side_pf=8.75):
    """The track pass's log: the unit capacitor and one side's capacitance at X."""
    (folder / "track.log").write_text(f"unit_ff = {unit_ff:.10e}\nx_pf = {side_pf:.10e}\n"
                                      f"x_p_pf = {side_pf + 0.3:.10e}\nx_n_pf = {side_pf - 0.3:.10e}\n")


def test_noise_adds_sampled_and_amplify_terms(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    write_track(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.noise_figures(tmp_path)
    found = figures(capsys)
    sampled = math.sqrt(2 * BOLTZMANN * 300.15 * 8.75e-12) / 4e-12
    assert found["amplify_uv"] == pytest.approx(64.37, abs=0.01)
    assert found["sampled_uv"] == pytest.approx(sampled * 1e6, rel=1e-4)
    assert found["input_uv"] == pytest.approx(math.hypot(64.37, sampled * 1e6), abs=0.02)
    assert found["sampled_share_pct"] == pytest.approx(100 * (sampled / 150e-6) ** 2, rel=1e-4)
    assert found["cp_ff"] == pytest.approx(750.0, rel=1e-6)


def test_noise_takes_cp_from_the_series_reading(tmp_path, monkeypatch, capsys):
    # Cs = Cf = 4 pF and 0.8 pF more a side
    write_noise(tmp_path)
    write_track(tmp_path, side_pf=8.8)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.noise_figures(tmp_path)
    found = figures(capsys)
    assert found["cp_ff"] == pytest.approx(800.0, rel=1e-6)
    sampled = math.sqrt(2 * BOLTZMANN * 300.15 * 8.8e-12) / 4e-12
    assert found["sampled_uv"] == pytest.approx(sampled * 1e6, rel=1e-4)


def test_noise_refuses_a_side_below_the_array(tmp_path, monkeypatch):
    # half of one side, as the two sides in series read before the factor 2
    write_noise(tmp_path)
    write_track(tmp_path, side_pf=4.4)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="a side in the track phase"):
        post.noise_figures(tmp_path)


def test_noise_refuses_a_missing_side(tmp_path, monkeypatch):
    write_noise(tmp_path)
    (tmp_path / "track.log").write_text("unit_ff = 5.0000000000e+02\nx_p_pf = 8.9\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="x_pf"):
        post.noise_figures(tmp_path)


def test_noise_splits_the_stages(tmp_path, monkeypatch, capsys):
    # first stage 40 percent of the power, second 20 percent, the rest 40 percent
    write_noise(tmp_path, total=1.0, first_quiet=0.6, second_quiet=0.8)
    write_track(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.noise_figures(tmp_path)
    found = figures(capsys)
    assert found["first_stage_uv"] == pytest.approx(64.37 * math.sqrt(0.4), abs=0.02)
    assert found["second_stage_uv"] == pytest.approx(64.37 * math.sqrt(0.2), abs=0.02)
    assert found["other_uv"] == pytest.approx(64.37 * math.sqrt(0.4), abs=0.02)

    # the same split with the stages the other way round
    write_noise(tmp_path, total=1.0, first_quiet=0.8, second_quiet=0.6)
    post.noise_figures(tmp_path)
    found = figures(capsys)
    assert found["first_stage_uv"] == pytest.approx(64.37 * math.sqrt(0.2), abs=0.02)
    assert found["second_stage_uv"] == pytest.approx(64.37 * math.sqrt(0.4), abs=0.02)


def test_noise_refuses_a_quiet_run_above_the_full_one(tmp_path, monkeypatch):
    write_noise(tmp_path, total=1.0, first_quiet=1.2, second_quiet=0.8)
    write_track(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="first stage noiseless"):
        post.noise_figures(tmp_path)


def test_noise_refuses_a_missing_quiet_run(tmp_path, monkeypatch):
    write_noise(tmp_path)
    (tmp_path / "noise_second_quiet.txt").unlink()
    write_track(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        post.noise_figures(tmp_path)


def test_noise_refuses_missing_inputs(tmp_path, monkeypatch):
    write_noise(tmp_path)
    (tmp_path / "track.log").write_text("no capacitor here\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="unit_ff"):
        post.noise_figures(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        post.noise_figures(tmp_path)


def two_pole_loop(frequency, dc=1000.0, first=1e4, second=5e7):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write_loop(folder, prefix, frequency, loop_gain):
    # with the current ratio far above one, the loop gain is the voltage ratio
    write_wrdata(folder / f"{prefix}_voltage.txt", {
        "frequency": frequency, "vx_re": np.ones_like(frequency), "vx_im": np.zeros_like(frequency),
        "vy_re": -loop_gain.real, "vy_im": -loop_gain.imag})
    write_wrdata(folder / f"{prefix}_current.txt", {
        "frequency": frequency, "ix_re": np.ones_like(frequency), "ix_im": np.zeros_like(frequency),
        "iy_re": np.full_like(frequency, 1e12), "iy_im": np.zeros_like(frequency)})


def analytic_margin(dc, first, second):
    frequencies = np.logspace(3, 10, 200001)
    loop = two_pole_loop(frequencies, dc, first, second)
    index = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


def test_stability_prints_all_three_margins(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    write_loop(tmp_path, "dm", frequency, two_pole_loop(frequency, 1000, 1e4, 5e7))
    write_loop(tmp_path, "cm", frequency, two_pole_loop(frequency, 300, 1e4, 2e6))
    write_loop(tmp_path, "cm1", frequency, two_pole_loop(frequency, 100, 1e4, 5e5))
    post.stability_figures(tmp_path)
    found = figures(capsys)
    assert found["pm_dm_deg"] == pytest.approx(analytic_margin(1000, 1e4, 5e7), abs=0.5)
    assert found["pm_cm_deg"] == pytest.approx(analytic_margin(300, 1e4, 2e6), abs=0.5)
    assert found["pm_inner_deg"] == pytest.approx(analytic_margin(100, 1e4, 5e5), abs=0.5)
    assert found["pm_dm_deg"] > found["pm_cm_deg"] > found["pm_inner_deg"]

    # a missing loop fails
    (tmp_path / "cm1_current.txt").unlink()
    with pytest.raises(Exception, match="cm1_current"):
        post.stability_figures(tmp_path)


def test_stability_refuses_unequal_sweeps(tmp_path):
    frequency = np.logspace(3, 10, 141)
    write_loop(tmp_path, "dm", frequency, two_pole_loop(frequency))
    write_loop(tmp_path, "cm", frequency, two_pole_loop(frequency))
    other = tmp_path / "other"
    other.mkdir()
    write_loop(other, "dm", frequency * 1.01, two_pole_loop(frequency))
    (tmp_path / "dm_current.txt").write_text((other / "dm_current.txt").read_text())
    with pytest.raises(SystemExit, match="sweeps differ"):
        post.stability_figures(tmp_path)


def test_startup_is_last_exit_and_needs_a_settled_end(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 6e-6, 1e-9)
    clock = np.where((time % 500e-9) < 250e-9, 0.0, 1.2)
    common = 0.6 - 0.2 * np.exp(-time / 0.5e-6)
    replica = 0.4 - 0.4 * np.exp(-time / 0.25e-6)
    record = {"time": time, "vclk": clock, "vcm": common, "supply": np.full_like(time, 1.2), "vrep": replica}
    write_wrdata(tmp_path / "startup.txt", record)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.startup(tmp_path)
    found = figures(capsys)
    # the common mode enters the 10 mV band at 0.5 us * ln(20), read once a cycle
    assert 1.49 < found["time_us"] < 2.0
    # the bias enters its 5 mV band at 0.25 us * ln(80)
    assert 1.09 < found["bias_time_us"] < 1.6

    # a slower bias reads later, so the two are not swapped
    write_wrdata(tmp_path / "startup.txt", record | {"vrep": 0.4 - 0.4 * np.exp(-time / 0.6e-6)})
    post.startup(tmp_path)
    found = figures(capsys)
    assert 2.6 < found["bias_time_us"] < 3.2 and 1.49 < found["time_us"] < 2.0

    # an unsettled common mode, a bias still moving at the end or a missing bias record fails
    write_wrdata(tmp_path / "startup.txt", record | {"vcm": common - 0.05})
    with pytest.raises(ValueError, match="outside"):
        post.startup(tmp_path)
    write_wrdata(tmp_path / "startup.txt", record | {"vrep": 0.3 + 0.05 * time / 1e-6})
    with pytest.raises(ValueError, match="outside"):
        post.startup(tmp_path)
    del record["vrep"]
    write_wrdata(tmp_path / "startup.txt", record)
    with pytest.raises(Exception, match="vrep"):
        post.startup(tmp_path)


def test_power_is_average_supply_current_times_vdd(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 9.1e-6, 1e-9)
    current = 500e-6 + 100e-6 * np.sin(2 * np.pi * 2e6 * time)
    columns = {"time": time, "supply_current": current, "supply": np.full_like(time, 1.2),
               "vclk": np.where((time % 500e-9) < 250e-9, 0.0, 1.2)}
    # each level after both predecessors, with 30 uV of memory in the output
    pattern = np.array([0.4, 0.4, -0.4, 0.4, -0.4, -0.4, 0.4, -0.4, 0.4, 0.4])
    index = np.floor((time - 100e-9) / 500e-9).astype(int) % 10
    held = np.floor((time - 300e-9) / 500e-9).astype(int) % 10
    vod = pattern[held] + 15e-6 * np.sign(pattern[held - 1])
    # first stage: 50 uV left in track phases, -80 uV in one, 5 mV in the amplify phases
    track = (time % 500e-9) >= 250e-9
    o1d = np.where(track, 50e-6, 5e-3)
    o1d[(time > 6.3e-6) & (time < 6.5e-6)] = -80e-6
    columns |= {"vid": pattern[index], "vod": vod, "g0": np.zeros_like(time), "g1": np.zeros_like(time), "o1d": o1d}
    write_wrdata(tmp_path / "power.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.power(tmp_path)
    found = figures(capsys)
    assert found["supply_mw"] == pytest.approx(0.6, rel=1e-3)
    assert found["memory_uv"] == pytest.approx(30, rel=1e-3)
    assert found["o1_track_uv"] == pytest.approx(-80, rel=1e-3)

    # a record without the first-stage column fails
    del columns["o1d"]
    write_wrdata(tmp_path / "power.txt", columns)
    with pytest.raises(wrdata.WrdataError, match="o1d"):
        post.power(tmp_path)


def test_twopass_body_strips_kit_lines_and_splits_control(tmp_path):
    deck = tmp_path / "bench" / "probe.spice"
    deck.parent.mkdir()
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "ota.spice").write_text("* OTA\n.subckt ota a b\nr1 a b 1k\n.ends ota\n")
    (tmp_path / "circuit" / "top.spice").write_text(
        "* Top\n.include ota.spice\n.model core d_cosim simulation=\"$ROOT/build/x.so\"\n")
    (deck.parent / "board.spice").write_text("* Board\nvsupply vdd 0 1.2\n")
    deck.write_text("* Probe deck\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
                    ".include ../circuit/top.spice\n.include board.spice\n.param vdd=1.2\n.temp 27\n"
                    ".control\ntran 1n 1u\n.endc\n.end\n")
    circuit, control = twopass.body(deck, tmp_path, {"ota"})
    assert "cornerMOSlv" not in circuit and "sg13g2_stdcell" not in circuit
    assert ".temp" not in circuit and ".param vdd" not in circuit
    assert "vsupply vdd 0 1.2" in circuit and ".include" not in circuit
    assert f"{tmp_path}/build/x.so" in circuit and "$ROOT" not in circuit
    assert ".subckt ota" not in circuit and "ota.spice: cells supplied by signoff" in circuit
    assert control == ".control\ntran 1n 1u\n.endc"

    # a cell that signoff does not supply stays in the deck
    circuit, _ = twopass.body(deck, tmp_path, set())
    assert ".subckt ota a b" in circuit

    # a missing include fails
    (deck.parent / "board.spice").unlink()
    with pytest.raises(SystemExit, match="does not exist"):
        twopass.body(deck, tmp_path, {"ota"})


def test_twopass_fails_on_a_library_that_did_not_load(tmp_path):
    log = ("Circuit: * Filsa noise\n"
           "Cannot open shared library /work/build/calibration_cosim.so\n"
           "No. of Data Rows : 1\n")
    assert twopass.ERROR.search(log)
    assert twopass.ERROR.search("Error: unknown subckt: xfilsa filsa\n")
    assert twopass.ERROR.search("Could not find a valid modelname\n")
    assert not twopass.ERROR.search("error_uv = 1.5\nNo. of Data Rows : 1\n")


def test_twopass_node_voltages_and_holds(tmp_path):
    (tmp_path / "nodes.txt").write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(outp) = 0.61\n"
                                        ".ic v(outn) = 0.59\n.ic v(xap) = 0.43\n.ic v(xan) = 0.42\n"
                                        ".ic v(xarray.bp) = 0.6\n.ic v(cmfba) = 0.65\n")
    nodes = twopass.node_voltages(tmp_path / "nodes.txt")
    values = twopass.holds("stability", nodes)
    assert values["hold_xp"] == pytest.approx(0.43 - 0.61)
    assert values["hold_xn"] == pytest.approx(0.42 - 0.59)
    assert values["hold_bottom"] == pytest.approx(0.6)
    assert values["hold_cmfb"] == pytest.approx(0.65 - 0.6)
    (tmp_path / "empty.txt").write_text("* nothing\n")
    with pytest.raises(SystemExit, match="no node voltages"):
        twopass.node_voltages(tmp_path / "empty.txt")


def test_twopass_kept_state_must_be_held_at_its_gain():
    held = {"vdd": 1.2, "clk": 0.0, "gain0": 1.2, "gain1": 0.0}
    twopass.held_state(held, 2)
    with pytest.raises(SystemExit, match="gain0 at 1.200 V in the state kept for gain 4"):
        twopass.held_state(held, 4)
    with pytest.raises(SystemExit, match="not in the amplify phase"):
        twopass.held_state({**held, "clk": 1.2}, 2)


GAIN_ERRORS = {1: 0.3e-2, 2: -0.5e-2, 4: 0.8e-2}


def calibration_record(folder, before=2e-3, after=-1e-4, done_at=12.25e-6, length=16.3e-6):
    """Shorted inputs until two samples after done, then two levels at gains 1, 2 and 4.

    The held output is `before` until done rises, `after` once it has, plus
    gain times input with GAIN_ERRORS.
    """
    time = np.arange(0, length, 1e-9)
    clock = np.where(((time - 250e-9) % 500e-9) < 250e-9, 1.2, 0.0) * (time >= 250e-9)
    reset = np.where(time > 1e-6, 1.2, 0.0)
    done = np.where(time > done_at, 1.2, 0.0)
    vid = np.zeros_like(time)
    gain0 = np.zeros_like(time)
    gain1 = np.zeros_like(time)
    vod = np.where(time > done_at + 300e-9, after, before)
    levels = [(13.5e-6, 1, 0.4), (14.0e-6, 1, -0.4), (14.5e-6, 2, 0.2), (15.0e-6, 2, -0.2),
              (15.5e-6, 4, 0.1), (16.0e-6, 4, -0.1)]
    for fall, gain, level in levels:
        vid[(time > fall - 375e-9) & (time <= fall + 125e-9)] = level
        pins = {1: (0, 0), 2: (1.2, 0), 4: (0, 1.2)}[gain]
        window = (time > fall - 240e-9) & (time <= fall + 260e-9)
        gain0[window], gain1[window] = pins
        vod[(time > fall + 10e-9) & (time <= fall + 500e-9)] = after + gain * (1 + GAIN_ERRORS[gain]) * level
    write_wrdata(folder / "calibration.txt", {
        "time": time, "vclk": clock, "vid": vid, "vod": vod,
        "g0": gain0, "g1": gain1, "vdone": done, "vrstn": reset})


def test_calibration_reads_both_offsets_and_cycles(tmp_path, monkeypatch, capsys):
    calibration_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.calibration(tmp_path)
    found = figures(capsys)
    assert found["done_cycles"] == pytest.approx(22.5, abs=0.01)
    assert found["offset_before_uv"] == pytest.approx(2000, rel=1e-6)
    assert found["offset_uv"] == pytest.approx(100, rel=1e-6)
    assert found["offset_signed_uv"] == pytest.approx(-100, rel=1e-6)
    for gain, error in GAIN_ERRORS.items():
        assert found[f"gain{gain}_error_pct"] == pytest.approx(abs(100 * error), rel=1e-6)


def test_calibration_fails_without_done_or_samples(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    calibration_record(tmp_path, done_at=17e-6)
    with pytest.raises(ValueError, match="done never rises"):
        post.calibration(tmp_path)
    calibration_record(tmp_path, done_at=12.25e-6, length=12.9e-6)
    with pytest.raises(SystemExit, match="samples after done"):
        post.calibration(tmp_path)
    calibration_record(tmp_path, done_at=12.25e-6, length=15.3e-6)
    with pytest.raises(SystemExit, match="no samples at gain 4"):
        post.calibration(tmp_path)


def test_twopass_holds_the_logic_at_the_transient_levels():
    circuit = ("* top\nalogic_in [clkd rstn_in cmp] [clk_d rstn_d cmp_d] logic_in\n"
               "alogic [clk_d rstn_d cmp_d] [trim1_d trim0_d] logic_core\n"
               "alogic_out [trim1_d trim0_d]\n+ [trim1_a trim0_a] logic_out\nxdrive1 trim1 trim1_a vdd vss sg13g2_buf_2\n"
               "alogic_read [trim1_d trim0_d]\n+ [tread1 tread0] logic_out\n")
    nodes = {"xfilsa.trim1_a": 1.2, "xfilsa.trim0_a": 0.0, "tread1": 1.2, "tread0": 0.0}
    held = twopass.hold_logic(circuit, nodes, "xfilsa.")
    assert "alogic" not in held and "+ [trim1_a" not in held and "+ [tread1" not in held
    assert "vhold_trim1_a trim1_a vss dc 1.2" in held and "vhold_trim0_a trim0_a vss dc 0.0" in held
    assert "vhold_tread1 tread1 vss dc 1.2" in held and "vhold_tread0 tread0 vss dc 0.0" in held
    assert "xdrive1 trim1 trim1_a" in held
    with pytest.raises(SystemExit, match="no transient voltage"):
        twopass.hold_logic(circuit, {"xfilsa.trim1_a": 1.2}, "xfilsa.")
    with pytest.raises(SystemExit, match="no logic outputs"):
        twopass.hold_logic("* top\nr1 a b 1k\n", nodes, "xfilsa.")


def test_twopass_trim_code_needs_six_lines_at_a_rail():
    nodes = {f"xfilsa.trim{bit}": (1.2 if bit == 5 else 0.0) for bit in range(6)}
    assert twopass.trim_code(nodes, 1.2) == 32
    nodes["xfilsa.trim0"] = 1.19
    assert twopass.trim_code(nodes, 1.2) == 33
    nodes["xfilsa.trim0"] = 0.6
    with pytest.raises(SystemExit, match="no logic level"):
        twopass.trim_code(nodes, 1.2)
    del nodes["xfilsa.trim0"]
    with pytest.raises(SystemExit, match="six needed"):
        twopass.trim_code(nodes, 1.2)


def test_twopass_opens_the_inner_loop_only_at_the_load_gates():
    netlist = (".subckt ota vdd vss inp inn\nxldp o1p ng vss vss sg13_lv_nmos w=36u l=8u ng=8\n"
               "xcmd ng ng vss vss sg13_lv_nmos w=9u l=8u ng=2\n.ends ota\n"
               ".subckt other a\nxm a ng vss vss sg13_lv_nmos w=1u l=1u\n.ends other\n")
    opened = twopass.break_inner_loop(netlist)
    assert "xldp o1p ng_load vss vss" in opened
    assert "xcmd ng ng vss vss" in opened and "xm a ng vss vss" in opened
    assert opened.index("vinj_cm1 ngo ng") < opened.index(".ends ota")
    with pytest.raises(SystemExit, match="no load transistor"):
        twopass.break_inner_loop(".subckt ota a\nr1 a b 1k\n.ends ota\n")


def test_thd_reads_the_tone_from_the_held_samples(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 42.8e-6, 2e-9)
    clock = np.where(((time - 250e-9) % 500e-9) < 250e-9, 1.2, 0.0) * (time >= 250e-9)
    phase = 2 * np.pi * 968.75e3 * (time - 10e-6) * (time > 10e-6)
    vid = 0.4 * np.sin(phase)
    vod = np.zeros_like(time)
    falls = 500e-9 * np.arange(1, 86)
    for fall in falls:
        angle = 2 * np.pi * 968.75e3 * (fall - 10e-6) * (fall > 10e-6)
        held = 0.4 * np.sin(angle) + 4e-4 * np.sin(3 * angle)
        vod[(time > fall + 10e-9) & (time <= fall + 500e-9)] = held
    write_wrdata(tmp_path / "thd.txt", {"time": time, "vclk": clock, "vid": vid, "vod": vod,
                                        "g0": np.zeros_like(time), "g1": np.zeros_like(time)})
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.thd(tmp_path)
    found = figures(capsys)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["thd_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["hd2_dbc"] < -150

    # a record that ends before 64 samples fails
    keep = time < 30e-6
    write_wrdata(tmp_path / "thd.txt", {"time": time[keep], "vclk": clock[keep], "vid": vid[keep], "vod": vod[keep],
                                        "g0": np.zeros(keep.sum()), "g1": np.zeros(keep.sum())})
    with pytest.raises(SystemExit, match="samples of the tone"):
        post.thd(tmp_path)


OTA_CELLS = """* cells
.subckt ota vdd vss inp inn outp outn o1p o1n vbp vcmfb rst
X0 tail vbt vdd vdd sg13_lv_pmos w=544u l=2u ng=136
X4 outp o1p vss vss sg13_lv_nmos w=56u l=2u ng=28
X16 outn vcmfb vdd vdd sg13_lv_pmos w=113.1u l=1u ng=30
X14 dp inp tail tail sg13_lv_pmos w=160u l=0.5u ng=16
X181 o1n zan vss rppd l=20.2u w=2u b=0
X190 o1p sel1 sdp vss sg13_lv_nmos w=28u l=0.13u ng=4
X191 sdp zdp vss rppd l=20.2u w=2u b=0
X78 o1n cmg vss rppd l=32.83u w=0.5u b=16
C1 outp vss 10f
.ends
.subckt cmfb vdd vss outp outn
X1 outp vcm vdd vdd sg13_lv_pmos w=1u l=1u
.ends
"""


def test_quiet_stage_moves_only_that_stage():
    second = twopass.quiet_stage(OTA_CELLS, "second")
    assert "X4 outp o1p vss vss sg13_lv_nmos_quiet" in second
    assert "X16 outn vcmfb vdd vdd sg13_lv_pmos_quiet" in second
    assert "X181 o1n zan vss rppd_quiet" in second
    assert "X190 o1p sel1 sdp vss sg13_lv_nmos_quiet" in second
    assert "X191 sdp zdp vss rppd_quiet" in second
    assert "X0 tail vbt vdd vdd sg13_lv_pmos w=544u" in second
    assert "X1 outp vcm vdd vdd sg13_lv_pmos w=1u" in second
    first = twopass.quiet_stage(OTA_CELLS, "first")
    assert "X0 tail vbt vdd vdd sg13_lv_pmos_quiet" in first
    assert "X14 dp inp tail tail sg13_lv_pmos_quiet" in first
    assert "X78 o1n cmg vss rppd_quiet" in first
    assert "X190 o1p sel1 sdp vss sg13_lv_nmos w=28u" in first
    assert "X4 outp o1p vss vss sg13_lv_nmos w=56u" in first
    assert "X1 outp vcm vdd vdd sg13_lv_pmos w=1u" in first


def test_quiet_stage_needs_an_ota():
    with pytest.raises(SystemExit, match="first stage"):
        twopass.quiet_stage(".subckt cmfb a b\nX1 a b sg13_lv_nmos w=1u\n.ends\n", "first")


def test_quiet_library_zeroes_the_noise_parameters(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    card = "".join(f"+ fnto = 1.0 nfalw = 7.6e+25 nfblw = 1.0e9 nfclw = -5e-08 vfbo = -0.9\n" for _ in range(6))
    (models / "sg13g2_moslv_parm.lib").write_text(".model sg13g2_lv_nmos_psp psp103va type = +1\n" + card)
    (models / "sg13g2_moslv_mod.lib").write_text(
        ".subckt sg13_lv_nmos d g s b\n.include sg13g2_moslv_parm.lib\nN1 d g s b sg13g2_lv_nmos_psp\n.ends\n"
        ".subckt sg13_lv_pmos d g s b\n.include sg13g2_moslv_parm.lib\nN1 d g s b sg13g2_lv_pmos_psp\n.ends\n")
    (models / "resistors_mod.lib").write_text(
        ".subckt rppd 1 2 bn\nNR1 1 bn 2 dt res_rppd L=1u W=1u\n.model res_rppd r3_cmc\n+rsh=260\n.ends rppd\n")
    text = twopass.quiet_library(models, tmp_path)
    assert ".subckt sg13_lv_nmos_quiet d g s b" in text
    assert ".subckt sg13_lv_pmos_quiet d g s b" in text
    assert f".include {tmp_path / 'quiet_moslv_parm.lib'}" in text
    assert "NR1 1 bn 2 dt res_rppd_quiet" in text
    assert ".model res_rppd_quiet r3_cmc\n+ sw_noise=0\n+rsh=260" in text
    quiet = (tmp_path / "quiet_moslv_parm.lib").read_text()
    assert "fnto = 0" in quiet and "nfalw = 0" in quiet and "nfclw = 0" in quiet
    assert "vfbo = -0.9" in quiet


def test_quiet_library_refuses_a_card_without_noise_parameters(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moslv_parm.lib").write_text(".model sg13g2_lv_nmos_psp psp103va type = +1\n+ vfbo = -0.9\n")
    with pytest.raises(SystemExit, match="noise parameters"):
        twopass.quiet_library(models, tmp_path)


def input_record(path, currents, lags=(0.0, 0.0, 0.0, 0.0), end=8.1e-6):
    """A clocked record of the input-current bench.

    `currents` and `lags` give, in order, pin p and pin n at the first level
    and then at the second. Each holds from 55 ns before the end of every
    track phase of its level to 15 ns after it, and 5 uA flows at all other
    times, so a window in the wrong place reads it.
    """
    time = np.linspace(0, end, 16201)
    clock = np.where((time % 500e-9) >= 250e-9, 1.2, 0.0)
    second = time > post.LEVEL_CHANGE
    vin_p = np.where(second, 0.35, 0.85)
    vin_n = np.where(second, 0.85, 0.35)
    late = ((time - 445e-9) % 500e-9) < 70e-9
    columns = {"vclk": clock, "vin_p": vin_p, "vin_n": vin_n}
    for index, side in enumerate(("p", "n")):
        level_current = np.where(second, currents[2 + index], currents[index])
        level_lag = np.where(second, lags[2 + index], lags[index])
        columns[f"iin_{side}"] = np.where(late, level_current, 5e-6)
        columns[f"well_{side}"] = columns[f"vin_{side}"] + level_lag
    write_wrdata(path / "input_current.txt", {"time": time, **columns})


def test_input_current_takes_the_largest_magnitude(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    input_record(tmp_path, (0.2e-6, -0.7e-6, 0.1e-6, 0.3e-6), lags=(1e-3, -4e-3, 2e-3, 0.5e-3))
    post.input_current(tmp_path)
    found = figures(capsys)
    assert found["current_ua"] == pytest.approx(0.7, rel=1e-3)
    assert found["well_lag_mv"] == pytest.approx(4.0, rel=1e-3)

    # the same values in the other order, and a positive worst
    input_record(tmp_path, (0.3e-6, 0.1e-6, 0.7e-6, -0.2e-6), lags=(0.5e-3, 2e-3, 4e-3, -1e-3))
    post.input_current(tmp_path)
    found = figures(capsys)
    assert found["current_ua"] == pytest.approx(0.7, rel=1e-3)
    assert found["well_lag_mv"] == pytest.approx(4.0, rel=1e-3)


def test_input_current_refuses_a_short_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    input_record(tmp_path, (0.1e-6,) * 4, end=7.1e-6)
    with pytest.raises(SystemExit, match="settled track phase"):
        post.input_current(tmp_path)
    (tmp_path / "input_current.txt").write_text(" time vclk\n 0 0\n 1e-9 x\n")
    with pytest.raises(wrdata.WrdataError):
        post.input_current(tmp_path)


def settling_record(folder, tails, hold=500e-9, droop=0.0):
    """Three amplify phases held low for `hold`, each step decaying to its final value.

    tails maps each gain to the error left 200 ns into its phase, from a 40 ns
    exponential, so the figure has a known answer. droop (V/s) tilts every
    phase's final value by a straight line.
    """
    time = np.arange(0, 10.75e-6, 1e-9)
    clock = np.where(((time - 250e-9) % 500e-9) < 250e-9, 1.2, 0.0) * (time >= 250e-9)
    vod = np.zeros_like(time)
    for gain, start in zip((1, 2, 4), (8.0e-6, 9.0e-6, 10.0e-6)):
        clock[(time > start) & (time < start + hold)] = 0.0
        inside = (time >= start) & (time < start + 1e-6)
        elapsed = time[inside] - start
        vod[inside] = 0.5 + tails[gain] * np.exp(-(elapsed - 200e-9) / 40e-9) + droop * elapsed
    write_wrdata(folder / "settling.txt", {"time": time, "vclk": clock, "vod": vod,
                                           "xcm": np.full_like(time, 0.42), "vcmi": np.full_like(time, 0.42)})


def test_settling_reads_each_gain_against_its_own_final_value(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    settling_record(tmp_path, {1: 80e-6, 2: -40e-6, 4: 20e-6})
    post.settling(tmp_path)
    found = figures(capsys)
    late = math.exp(-200e-9 / 40e-9)
    assert found["error_gain1_uv"] == pytest.approx(80 * (1 - late), rel=0.02)
    assert found["error_gain2_uv"] == pytest.approx(40 * (1 - late), rel=0.02)
    assert found["error_uv"] == pytest.approx(20 * (1 - late), rel=0.02)
    assert found["error_line_gain1_uv"] == pytest.approx(80, rel=0.02)
    assert found["error_line_uv"] == pytest.approx(20, rel=0.02)
    assert found["x_cm_gain4_mv"] == pytest.approx(0.0, abs=1e-9)

    # the gains are read in their order, not by size
    settling_record(tmp_path, {1: 20e-6, 2: 40e-6, 4: 80e-6})
    post.settling(tmp_path)
    found = figures(capsys)
    assert found["error_gain1_uv"] < found["error_gain2_uv"] < found["error_uv"]


def test_settling_line_leaves_out_a_droop_that_the_final_value_reads(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    late = math.exp(-200e-9 / 40e-9)

    # a falling output adds 200 ns of droop to the row's figure, not to the line's
    settling_record(tmp_path, {1: 30e-6, 2: 30e-6, 4: 20e-6}, droop=-1e3)
    post.settling(tmp_path)
    found = figures(capsys)
    assert found["error_uv"] == pytest.approx(20 * (1 - late) + 200, rel=0.02)
    assert found["error_line_uv"] == pytest.approx(20, rel=0.02)
    assert found["error_line_gain2_uv"] == pytest.approx(30, rel=0.02)

    # a rising one subtracts from it
    settling_record(tmp_path, {1: 30e-6, 2: 30e-6, 4: 20e-6}, droop=1e3)
    post.settling(tmp_path)
    found = figures(capsys)
    assert found["error_uv"] == pytest.approx(200 - 20 * (1 - late), rel=0.02)
    assert found["error_line_uv"] == pytest.approx(20, rel=0.02)


def test_settling_refuses_a_short_phase_or_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    settling_record(tmp_path, {1: 80e-6, 2: 40e-6, 4: 20e-6}, hold=200e-9)
    with pytest.raises(SystemExit, match="ends within 700 ns"):
        post.settling(tmp_path)
    settling_record(tmp_path, {1: 80e-6, 2: 40e-6, 4: 20e-6})
    text = (tmp_path / "settling.txt").read_text().splitlines()
    (tmp_path / "settling.txt").write_text("\n".join(text[:10600]) + "\n")
    with pytest.raises(SystemExit, match="amplify phases"):
        post.settling(tmp_path)
    (tmp_path / "settling.txt").unlink()
    with pytest.raises(Exception, match="no such file"):
        post.settling(tmp_path)


def test_stability_names_the_other_gains_and_skips_their_inner_loop(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    write_loop(tmp_path, "dm", frequency, two_pole_loop(frequency, 1000, 1e4, 5e7))
    write_loop(tmp_path, "cm", frequency, two_pole_loop(frequency, 300, 1e4, 2e6))
    post.stability_figures(tmp_path, "_gain4")
    found = figures(capsys)
    assert found["pm_dm_gain4_deg"] == pytest.approx(analytic_margin(1000, 1e4, 5e7), abs=0.5)
    assert found["pm_cm_gain4_deg"] == pytest.approx(analytic_margin(300, 1e4, 2e6), abs=0.5)
    assert "pm_dm_deg" not in found and "pm_inner_gain4_deg" not in found


def test_twopass_sets_the_gain_pins_once():
    circuit = "* deck\n.param gain0_level=0 gain1_level=0\nvgain0 g0 0 {gain0_level*vdd}\n"
    assert ".param gain0_level=1 gain1_level=0" in twopass.gain_pins(circuit, 2)
    assert ".param gain0_level=0 gain1_level=1" in twopass.gain_pins(circuit, 4)
    with pytest.raises(SystemExit, match="one parameter line"):
        twopass.gain_pins(circuit.replace(".param gain0_level=0 gain1_level=0", ""), 2)


def test_noise_at_gain_2_refers_to_the_input_and_skips_the_split(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 12, 1201)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": rc_density(frequency)})
    write_track(tmp_path, unit_ff=500.0, side_pf=6.75)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.noise_figures(tmp_path, 2)
    found = figures(capsys)
    sampled = math.sqrt(2 * BOLTZMANN * 300.15 * 6.75e-12) / 4e-12
    assert found["cp_gain2_ff"] == pytest.approx(750, rel=1e-6)
    assert found["amplify_gain2_uv"] == pytest.approx(64.37 / 2, abs=0.01)
    assert found["sampled_gain2_uv"] == pytest.approx(sampled * 1e6, rel=1e-4)
    assert found["input_gain2_uv"] == pytest.approx(math.hypot(64.37 / 2, sampled * 1e6), abs=0.02)
    assert "input_uv" not in found and "first_stage_uv" not in found

    # the gain-1 array would leave X below Cs and Cf
    with pytest.raises(SystemExit, match="track phase"):
        post.noise_figures(tmp_path, 1)
