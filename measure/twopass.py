# Two-pass AC and noise benches

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post

KIT_LINE = re.compile(r"(?i)^\s*\.(lib\s|include\s+\S*sg13g2_stdcell\.spice|temp\s|param\s+vdd\s*=)")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|is not available|could not be simulated|undefined parameter|"
                   r"cannot open shared library|could not find a valid modelname|"
                   r"unable to find definition of model|unknown subckt|can't find|cannot find")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
INCLUDE = re.compile(r"(?i)^(\s*\.include\s+)(\S+)(.*)$")

# Each held node, and the node that its hold is taken against (None: ground)
HOLDS = {
    "stability": {"hold_xp": ("xap", "outp"), "hold_xn": ("xan", "outn"),
                  "hold_bottom": ("xarray.bp", None), "hold_cmfb": ("cmfba", "common")},
    "noise": {"hold_xp": ("xfilsa.xp", "outp"), "hold_xn": ("xfilsa.xn", "outn"),
              "hold_bottom": ("xfilsa.xarray.bp", None), "hold_cmfb": ("xfilsa.vcmfb", "common")},
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"twopass: {name} is not set; run this bench through signoff")
    return value


def expand(path, root, supplied, depth=0):
    """A file's text with $ROOT substituted and its includes expanded in place.

    An included file whose subcircuits are all in `supplied` is dropped, so
    the cells that signoff gives (schematic or extracted) are the only copies.
    """
    if depth > 8:
        raise SystemExit(f"twopass: includes nested too deep at {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if match and not KIT_LINE.match(line):
            target = Path(match[2].strip("'\""))
            target = target if target.is_absolute() else (path.parent / target).resolve()
            if not target.is_file():
                raise SystemExit(f"twopass: {path} includes {target}, which does not exist")
            defined = set(name.lower() for name in SUBCKT.findall(target.read_text()))
            if defined and defined <= supplied:
                lines.append(f"* {target.name}: cells supplied by signoff")
                continue
            lines.append(f"* {target.name}")
            lines.extend(expand(target, root, supplied, depth + 1).splitlines()[1:])
            continue
        lines.append(line)
    return "\n".join(lines)


def body(deck, root, supplied):
    """The deck's circuit and its first control block, ready to sit beside the corner's header."""
    kept = [line for line in expand(deck, root, supplied).splitlines()[1:] if not KIT_LINE.match(line)]
    text = "\n".join(kept)
    start = text.index(".control")
    end = text.index(".endc", start) + len(".endc")
    return text[:start], text[start:end]


def break_inner_loop(netlist):
    """The cells with the OTA's first-stage common-mode loop opened at the load gates.

    Every transistor of the ota cell whose gate is on ng and whose drain is not
    is moved onto ng_load, and a Middlebrook injection pair joins ng to ng_load.
    Both sources are zero at DC, so the operating point is that of the closed loop.
    """
    lines, inside, moved = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ota"
        elif inside and words and words[0].lower().startswith(".ends"):
            lines += ["vinj_cm1 ngo ng dc 0 ac {cm1_volts}",
                      "vsense_cm1 ngo ng_load dc 0",
                      "iinj_cm1 0 ngo dc 0 ac {cm1_amps}"]
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == "ng" \
                and words[1].lower() != "ng" and any(word.lower().startswith("sg13_lv_") for word in words[5:7]):
            words[2] = "ng_load"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise SystemExit("twopass: no load transistor on ng in the ota cell, so the inner loop cannot be opened")
    return "\n".join(lines) + "\n"


def hold_logic(circuit, nodes, prefix):
    """The circuit with its d_cosim logic replaced by sources at the transient's levels.

    The operating point runs with the clock stopped, so the logic there would
    start from its power-on state; its analog outputs are held where the
    transient left them instead, and the bench states the trim code of both passes.
    """
    # join continuation lines, so each statement is one line
    statements = []
    for line in circuit.splitlines():
        if line.lstrip().startswith("+") and statements:
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line)

    lines, held = [], 0
    for statement in statements:
        name = statement.split()[0].lower() if statement.split() else ""
        if not name.startswith("alogic"):
            lines.append(statement)
            continue
        if statement.split()[-1].lower() == "logic_out":
            for node in re.findall(r"\[([^\]]*)\]", statement)[-1].split():
                # A port of the top cell has the bench's net name, which every bench keeps equal to it
                value = nodes.get(f"{prefix}{node}".lower(), nodes.get(node.lower()))
                if value is None:
                    raise SystemExit(f"twopass: no transient voltage for the logic output {prefix}{node}")
                lines.append(f"vhold_{node} {node} vss dc {value!r}")
                held += 1
    if held == 0:
        raise SystemExit("twopass: the circuit has no logic outputs to hold")
    return "\n".join(lines)


# Noise parameters of the kit's PSP and r3_cmc cards, zeroed in the quiet copies
QUIET_MOS = re.compile(r"(?i)\b(fnto|fntedgeo|fntexcl|nfalw|nfblw|nfclw|nfaedgelw|nfbedgelw|nfcedgelw)(\s*=\s*)([-+0-9.eE]+)")
QUIET_CELLS = {"sg13_lv_nmos": "sg13_lv_nmos_quiet", "sg13_lv_pmos": "sg13_lv_pmos_quiet", "rppd": "rppd_quiet"}
SECOND_STAGE_NETS = {"outp", "outn"} | {f"{node}{segment}{side}" for node in "zs" for segment in "abcd" for side in "pn"}


def block(text, kind, name, path):
    """One .subckt or .model statement of a library, continuation lines included."""
    if kind == "subckt":
        pattern = rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*"
    else:
        pattern = rf"(?im)^\.model\s+{name}\b[^\n]*(?:\n\+[^\n]*)*"
    match = re.search(pattern, text)
    if not match:
        raise SystemExit(f"twopass: no .{kind} {name} in {path}")
    return match[0]


def quiet_library(models, folder):
    """Noiseless copies of the kit's sg13_lv_nmos, sg13_lv_pmos and rppd, written into the run folder.

    The copies differ from the kit's cells only in their noise parameters, so
    a deck that moves some devices onto them reads the others' noise alone.
    """
    parameters = models / "sg13g2_moslv_parm.lib"
    quiet_parameters, count = QUIET_MOS.subn(lambda match: match[1] + match[2] + "0", parameters.read_text())
    if count < 20:
        raise SystemExit(f"twopass: {count} noise parameters found in {parameters}, 20 or more expected")
    (folder / "quiet_moslv_parm.lib").write_text(quiet_parameters)

    lines = ["* Noiseless copies of the kit's cells, made by measure/twopass.py"]
    transistors = models / "sg13g2_moslv_mod.lib"
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        text = block(transistors.read_text(), "subckt", name, transistors)
        text = re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\g<1>{QUIET_CELLS[name]}", text)
        text, found = re.subn(r"(?im)^\.include\s+sg13g2_moslv_parm\.lib\s*$",
                              f".include {folder / 'quiet_moslv_parm.lib'}", text)
        if found != 1:
            raise SystemExit(f"twopass: {name} in {transistors} does not include its parameter file once")
        lines.append(text)
    resistors = models / "resistors_mod.lib"
    text = block(resistors.read_text(), "subckt", "rppd", resistors)
    text = re.sub(r"(?im)^(\.subckt\s+)rppd\b", r"\g<1>rppd_quiet", text)
    text, cards = re.subn(r"(?im)^\.model\s+res_rppd\s+r3_cmc\s*$", ".model res_rppd_quiet r3_cmc\n+ sw_noise=0", text)
    text, uses = re.subn(r"\bres_rppd\b", "res_rppd_quiet", text)
    if cards != 1 or uses != 1:
        raise SystemExit(f"twopass: rppd in {resistors} does not hold one res_rppd card and one use of it")
    lines.append(text)
    return "\n".join(lines) + "\n"


def quiet_stage(netlist, stage):
    """The cells with one OTA stage on the noiseless copies.

    The second stage is every transistor with its drain or source on an output,
    and the switches and zero resistors of the Cc segments on their z and s
    nets; the first stage is the rest of the OTA.
    """
    lines, inside, moved = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "ota"
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX":
            cell = next((word for word in words[1:] if "=" not in word and word.lower() in QUIET_CELLS), None)
            if cell:
                nets = [word.lower() for word in words[1:words.index(cell)]]
                terminals = nets[0:3:2] if cell.lower() != "rppd" else nets[0:2]
                second = bool(set(terminals) & SECOND_STAGE_NETS)
                if second == (stage == "second"):
                    words[words.index(cell)] = QUIET_CELLS[cell.lower()]
                    line = " ".join(words)
                    moved += 1
        lines.append(line)
    if moved == 0:
        raise SystemExit(f"twopass: no device of the OTA's {stage} stage found")
    print(f"twopass: {moved} devices of the {stage} stage made noiseless")
    return "\n".join(lines)


def trim_code(nodes, supply):
    """The trim code from the six trim lines; every line must sit at a rail."""
    bits = {}
    for node, value in nodes.items():
        match = re.search(r"(?:^|\.)trim([0-5])$", node)
        if match:
            if abs(value - supply / 2) < 0.3 * supply:
                raise SystemExit(f"twopass: {node} at {value:.3f} V is at no logic level")
            bits[int(match[1])] = value > supply / 2
    if sorted(bits) != list(range(6)):
        raise SystemExit(f"twopass: trim lines {sorted(bits)} found, six needed")
    return sum(1 << bit for bit, high in bits.items() if high)


def run(folder, name, text):
    """Run one deck in the bench folder; any error in its log fails the bench."""
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in ERROR.finditer(output)]
    if done.returncode or errors:
        raise SystemExit(f"twopass: {name} failed ({errors[:2] or ['exit code %d' % done.returncode]}); see {log}")
    print(f"twopass: {name} done")
    return output


def node_voltages(path):
    """{node: volts} from the .ic lines that wrnodev writes."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    if not found:
        raise SystemExit(f"twopass: {path} holds no node voltages")
    return found


def holds(bench, nodes):
    """Hold values from the end of the transient."""
    common = (nodes["outp"] + nodes["outn"]) / 2
    values = {}
    for name, (node, against) in HOLDS[bench].items():
        reference = 0.0 if against is None else common if against == "common" else nodes[against]
        values[name] = nodes[node.lower()] - reference
    return values


def held_state(nodes, setting):
    """Fail unless the kept voltages are a held amplify phase with the gain pins at the setting."""
    supply = nodes["vdd"]
    for pin, level in zip(("gain0", "gain1"), GAIN_PINS[setting]):
        if abs(nodes[pin] - level * supply) > 0.1 * supply:
            raise SystemExit(f"twopass: {pin} at {nodes[pin]:.3f} V in the state kept for gain {setting}")
    if nodes["clk"] > 0.1 * supply:
        raise SystemExit(f"twopass: clk at {nodes['clk']:.3f} V in the state kept for gain {setting}, "
                         "not in the amplify phase")


def gain_pins(circuit, setting):
    """The circuit with its gain pins at one setting."""
    default = ".param gain0_level=0 gain1_level=0"
    if circuit.count(default) != 1:
        raise SystemExit("twopass: the deck does not set its gain pins by one parameter line")
    levels = GAIN_PINS[setting]
    return circuit.replace(default, f".param gain0_level={levels[0]} gain1_level={levels[1]}")


def passes(folder, bench, start, circuit, nodes, second, header, netlist, cells, split=True):
    """The held operating point and the small-signal runs of one state of the transient, in one folder."""
    folder.mkdir(parents=True, exist_ok=True)
    code = trim_code(nodes, nodes["vdd"])
    print(f"trim_code_transient = {code}")

    # hold the floating nodes there and start the operating point from every node
    values = holds(bench, nodes)
    for name, value in values.items():
        print(f"twopass: {name} = {value * 1e3:.4f} mV")
    nodeset = [f".nodeset v({node}) = {value!r}" for node, value in nodes.items()]
    overrides = [".param " + " ".join(f"{name}={value!r}" for name, value in values.items()),
                 f".param v_start={nodes['vdd']!r} i_start=10u in_start=0.6 v_clock=0 gain_sweep=0"]
    if bench in LOGIC:
        circuit = hold_logic(circuit, nodes, LOGIC[bench])
    run(folder, "small_signal", "\n".join(start + [circuit, *nodeset, *overrides, f".include {header}", second, ".end", ""]))

    # compare the operating point with the transient
    reached = node_voltages(folder / "op_nodes.txt")
    second_code = trim_code(reached, reached["vdd"])
    print(f"trim_code_op = {second_code}")
    if second_code != code:
        raise SystemExit(f"twopass: trim code {second_code} in the operating point, {code} in the transient")
    difference = max(abs(reached[node] - nodes[node]) for node in ("outp", "outn", *WATCHED[bench]))
    print(f"op_diff_mv = {difference * 1e3:.6g}")
    if not difference * 1e3 <= post.HOLD_LIMIT_MV:
        raise SystemExit(f"twopass: operating point differs from the transient by {difference * 1e3:.3f} mV, "
                         f"over {post.HOLD_LIMIT_MV} mV, so the run is void")

    # hold the track phase for the capacitance that the top plate samples
    if bench == "noise":
        track = (Path.cwd() / "bench" / "noise_track.inc").read_text()
        clock = [f".param v_clock={nodes['vdd']!r} clock_low={nodes['vdd']!r}"]
        run(folder, "track", "\n".join(start + [circuit, *nodeset, *overrides, *clock, f".include {header}", track,
                                                ".end", ""]))

    # run the noise again with each OTA stage noiseless, for the budget's split
    if bench == "noise" and split:
        models = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
        library = folder / "quiet_cells.spice"
        library.write_text(quiet_library(models, folder))
        for stage in ("first", "second"):
            quiet = folder / f"cells_{stage}_quiet.spice"
            quiet.write_text(quiet_stage(Path(netlist).read_text(), stage))
            renamed = second.replace("noise.txt", f"noise_{stage}_quiet.txt").replace(
                "op_nodes.txt", f"op_nodes_{stage}_quiet.txt")
            start_quiet = [f"* Filsa {bench}, {stage} stage noiseless", f".include {quiet}", f".include {library}",
                           f".include {cells}"]
            run(folder, f"small_signal_{stage}_quiet",
                "\n".join(start_quiet + [circuit, *nodeset, *overrides, f".include {header}", renamed, ".end", ""]))


def main(argv):
    if len(argv) != 2 or argv[1] not in HOLDS:
        raise SystemExit(f"usage: python3 -m measure.twopass {{{','.join(HOLDS)}}}")
    bench = argv[1]
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    supplied = set(name.lower() for name in SUBCKT.findall(Path(netlist).read_text()))
    circuit, transient = body(root / "bench" / f"{bench}.spice", root, supplied)
    second = (root / "bench" / f"{bench}_op.inc").read_text()
    if bench == "stability":
        opened = folder / "cells_opened.spice"
        opened.write_text(break_inner_loop(Path(netlist).read_text()))
        netlist = str(opened)
    start = [f"* Filsa {bench}", f".include {netlist}", f".include {cells}"]

    # one transient into a long amplify phase at each gain in turn
    print(f"twopass: {bench} transient at gains {', '.join(str(setting) for setting in GAIN_PINS)}")
    run(folder, "transient", "\n".join(start + [circuit, f".include {header}", transient, ".end", ""]))

    # every gain in a folder of its own, the noise budget's stage split at gain 1
    for setting in GAIN_PINS:
        state = folder / f"gain{setting}"
        nodes = node_voltages(folder / f"nodes_gain{setting}.txt")
        held_state(nodes, setting)
        passes(state, bench, start, gain_pins(circuit, setting), nodes, second, header, netlist, cells,
               split=setting == 1)
        if bench == "noise":
            post.noise_figures(state, setting)
        else:
            post.stability_figures(state, "" if setting == 1 else f"_gain{setting}")


# Gain pins (GAIN0, GAIN1) of each setting that the benches run at
GAIN_PINS = {1: (0, 0), 2: (1, 0), 4: (0, 1)}
LOGIC = {"noise": "xfilsa."}
WATCHED = {"stability": ("o1p", "o1n"), "noise": ("xfilsa.o1p", "xfilsa.o1n")}


if __name__ == "__main__":
    main(sys.argv)
