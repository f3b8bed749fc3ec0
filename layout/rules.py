# Latch-up and wide-metal spacing rules

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers as the kit's KLayout DRC deck reads them
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Rule values as the deck's sg13g2_tech_default.json gives them
LU_B_UM = 20.0


@dataclass(frozen=True)
class Spacing:
    name: str
    rule: str
    layers: tuple
    space_um: float
    width_um: float
    run_um: float

    @property
    def window_um(self):
        return 10 * self.space_um


SPACINGS = (
    Spacing("metal1_wide", "M1.e", ("Metal1",), 0.22, 0.3, 1.0),
    Spacing("metal1_very_wide", "M1.f", ("Metal1",), 0.6, 10.0, 10.0),
    Spacing("metal2to5_wide", "Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    Spacing("metal2to5_very_wide", "Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.6, 10.0, 10.0),
    Spacing("topmetal2_wide", "TM2.bR", ("TopMetal2",), 5.0, 5.0, 50.0),
)

DISC_VERTICES = 256
DISTANCE_STEP_UM = 0.005


class RuleError(Exception):
    pass


def load(path):
    """Read a GDS and return its layout and the top cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}") from None

    # pick the top cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), "
                            f"none named {path.stem}")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """Polygon with its vertices on a circle of the radius, in database units."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
        for k in range(DISC_VERTICES)
    ])


def reach(ties, radius):
    """Everything within the radius of a tie, in database units."""
    if radius <= 0:
        return ties

    # Build the disc sum from a strip outside every edge and a disc on every
    # vertex. It matches Region.minkowski_sum within a grid step and runs about
    # five times faster.
    shapes = db.Region()
    shapes.insert(ties)
    shapes.insert(ties.edges().extended(0, 0, radius, 0, False))
    circle = disc(radius)
    for polygon in ties.each():
        for point in polygon.each_point_hull():
            shapes.insert(circle.moved(point.x, point.y))
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                shapes.insert(circle.moved(point.x, point.y))
    return shapes.merged()


def beyond(nplus, ties, radius):
    """The parts of N+ farther than the radius from every tie, in database units."""
    if radius <= 0:
        return nplus - ties

    # Ties sized by r/sqrt(2) lie within the disc sum, so only N+ outside them
    # needs the full disc sum, and only of the ties that can reach it.
    candidates = nplus - ties.sized(math.floor(radius / math.sqrt(2)))
    if candidates.is_empty():
        return candidates
    near = ties.interacting(candidates.sized(radius + 1))
    return candidates - reach(near, radius)


def covered(nplus, ties, radius):
    """True when every part of N+ lies within the radius of a tie."""
    # Ties sized by the radius contain the disc sum, so N+ outside them is beyond.
    if not (nplus - ties.sized(radius)).is_empty():
        return False
    return beyond(nplus, ties, radius).is_empty()


def latchup(layout, top):
    """LU.b: the largest distance from N+ active outside NWell to a substrate tie."""
    dbu = layout.dbu

    # derive the deck's pwell, N+ active and substrate ties
    chip = db.Region(top.bbox())
    digisub = region(layout, top, DIGISUB)
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - (digisub - digisub.sized(-1))
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = ((activ - (psd + region(layout, top, NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    print(f"lub: {count(nplus.count(), 'N+ area')} outside NWell, {count(ties.count(), 'substrate tie')}")

    if nplus.is_empty():
        print("lub: no N+ active outside NWell")
        return None, 0
    if ties.is_empty():
        print("lub: no substrate tie, so every N+ area counts as a violation")
        return None, nplus.count()

    # count N+ areas with any part beyond the limit
    far = beyond(nplus, ties, round(LU_B_UM / dbu))
    violations = nplus.interacting(far).count()

    # bracket the distance from 1 um upwards, then bisect
    step = max(1, round(DISTANCE_STEP_UM / dbu))
    low, high = 0, round(1.0 / dbu)
    while not covered(nplus, ties, high):
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu, violations


def spacing(layout, top, rule):
    """Smallest space beside a line that the rule calls wide, and the spaces below the rule."""
    dbu = layout.dbu
    half = round(rule.width_um / dbu / 2)
    window = round(rule.window_um / dbu)
    least = None
    where = None
    violations = 0
    lines = 0

    for layer in rule.layers:
        metal = region(layout, top, METAL[layer])
        if metal.is_empty():
            continue

        # keep the parts wider than the rule width
        # The kit's deck leaves inductors out of the wide TopMetal2 lines.
        source = metal - region(layout, top, INDUCTOR) if layer == "TopMetal2" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        lines += wide.count()

        # measure every neighbour over a run longer than the rule's
        pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None,
                                       round(rule.run_um / dbu) + 1, None)
        close = db.EdgePairs()
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if least is None or distance < least:
                least, where = distance, layer
            if pair.distance() < round(rule.space_um / dbu):
                close.insert(pair)

        # count one marker for each place, however many edge pairs meet there
        violations += close.polygons(1).merged().count()

    return lines, least, where, violations


def netlist_cells(path):
    """Subcircuit names of a SPICE netlist, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}
    if not names:
        raise RuleError(f"{path}: no subcircuit in the netlist")
    return names


def measure(path, cells=None):
    layout, top = load(path)
    box = top.dbbox()
    print(f"rules: {path}, top cell {top.name}, {box.width():.2f} x {box.height():.2f} um")

    # refuse a layout whose cell the netlist under judgement does not hold
    if cells is not None:
        if top.name.lower() not in cells:
            raise RuleError(f"{path}: top cell {top.name} is no subcircuit of the netlist")
        print(f"rules: {top.name} is a subcircuit of the netlist")

    distance, violations = latchup(layout, top)
    if distance is not None:
        print(f"lub_distance_um = {distance:.3f}")
    print(f"lub_violations = {violations}")

    for rule in SPACINGS:
        lines, least, where, violations = spacing(layout, top, rule)
        layers = " to ".join(dict.fromkeys((rule.layers[0], rule.layers[-1])))
        if lines == 0:
            print(f"{rule.name}: no {layers} line wider than {rule.width_um:g} um")
        elif least is None:
            print(f"{rule.name}: {count(lines, layers + ' line')} wider than {rule.width_um:g} um, "
                  f"none with a neighbour within {rule.window_um:g} um over a run above {rule.run_um:g} um")
        else:
            print(f"{rule.name}: {count(lines, layers + ' line')} wider than {rule.width_um:g} um, "
                  f"closest neighbour on {where}, {rule.rule} asks {rule.space_um:g} um")
            print(f"{rule.name}_space_um = {least:.3f}")
        print(f"{rule.name}_space_violations = {violations}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules")
    parser.add_argument("--netlist", help="SPICE netlist that must hold each top cell as a subcircuit")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv[1:])
    try:
        cells = netlist_cells(arguments.netlist) if arguments.netlist else None
    except RuleError as error:
        raise SystemExit(f"rules: {error}") from None

    failed = []
    for path in arguments.gds:
        try:
            measure(path, cells)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed.append(path)
    if failed:
        raise SystemExit(f"rules: {len(failed)} of {len(arguments.gds)} files could not be measured")


if __name__ == "__main__":
    main(sys.argv)
