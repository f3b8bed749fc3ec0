# Two-pass AC and noise benches

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post

KIT_LINE = re.compile(r"(?i)^\s*\.(lib\s|include\s+\S*sg13g2_stdcell\.spice|temp\s|param\s+vdd\s*=)")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|is not available|could not be simulated|undefined parameter")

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


def body(deck, root):
    """The deck's circuit and its first control block, ready to sit beside the corner's header."""
    text = deck.read_text().replace("$ROOT", str(root))
    lines = text.splitlines()[1:]
    kept = []
    for line in lines:
        if KIT_LINE.match(line):
            continue
        match = re.match(r"(?i)^(\s*\.include\s+)(\S+)(.*)$", line)
        if match and not os.path.isabs(match[2]):
            line = f"{match[1]}{(deck.parent / match[2]).resolve()}{match[3]}"
        kept.append(line)
    text = "\n".join(kept)
    start = text.index(".control")
    end = text.index(".endc", start) + len(".endc")
    return text[:start], text[start:end]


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


def main(argv):
    if len(argv) != 2 or argv[1] not in HOLDS:
        raise SystemExit(f"usage: python3 -m measure.twopass {{{','.join(HOLDS)}}}")
    bench = argv[1]
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    circuit, transient = body(root / "bench" / f"{bench}.spice", root)
    second = (root / "bench" / f"{bench}_op.inc").read_text()
    start = [f"* Filsa {bench}", f".include {netlist}", f".include {cells}"]

    # run the transient into a long amplify phase
    print(f"twopass: {bench} transient")
    run(folder, "transient", "\n".join(start + [circuit, f".include {header}", transient, ".end", ""]))
    nodes = node_voltages(folder / "nodes.txt")

    # hold the floating nodes there and start the operating point from every node
    values = holds(bench, nodes)
    for name, value in values.items():
        print(f"twopass: {name} = {value * 1e3:.4f} mV")
    nodeset = [f".nodeset v({node}) = {value!r}" for node, value in nodes.items()]
    overrides = [".param " + " ".join(f"{name}={value!r}" for name, value in values.items()),
                 f".param v_start={nodes['vdd']!r} i_start=10u in_start=0.6 v_clock=0"]
    run(folder, "small_signal", "\n".join(start + [circuit, *nodeset, *overrides, f".include {header}", second, ".end", ""]))

    # compare the operating point with the transient
    reached = node_voltages(folder / "op_nodes.txt")
    difference = max(abs(reached[node] - nodes[node]) for node in ("outp", "outn", *WATCHED[bench]))
    print(f"op_diff_mv = {difference * 1e3:.6g}")
    if not difference * 1e3 <= post.HOLD_LIMIT_MV:
        raise SystemExit(f"twopass: operating point differs from the transient by {difference * 1e3:.3f} mV, "
                         f"over {post.HOLD_LIMIT_MV} mV, so the run is void")
    FIGURES[bench](folder)


WATCHED = {"stability": ("o1p", "o1n"), "noise": ("xfilsa.o1p", "xfilsa.o1n")}
FIGURES = {"stability": post.stability_figures, "noise": post.noise_figures}


if __name__ == "__main__":
    main(sys.argv)
