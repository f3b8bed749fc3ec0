# OTA layout

import math
from dataclasses import dataclass, field

import klayout.db as db

from common import circuit

LIBRARY = "SG13_dev"

# GDS layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABEL_TYPE = 25
PIN_TYPE = 2

# Sizes in nm
VIA = 190
VIA_SPACE = 290
VIA_ENCLOSURE = 50
TOPVIA = 420
UNIT_GAP = 600            # Activ to Activ between units of one row
SEGMENT_GAP = 4000        # between segments of one level, enough for two wells of different nets
SEGMENT_MIN = 5000        # narrowest segment, room for the tie's riser beside those of the buses
TIE_GAP = 700             # Activ of the devices to the tie strip
TIE_HEIGHT = 1000         # a 1 um ntap1 keeps its nBuLay wide enough (NBL.a)
WELL_MARGIN = 400
BUS_MIN = 300
BUS_MAX = 1000
BUS_SPACE = 300
BUS_MARGIN = 50
BUS_LENGTH = 1200         # shortest bus, room for a riser beside its neighbours
GATE_PITCH = 620
FINGER_MAX = 10000        # wider fingers are folded, keeping W and L
RESISTOR_SEGMENT = 36000  # longest rppd stripe
RESISTOR_SPACE = 180      # poly to poly between the stripes of a bent rppd, the PCell's least
ITEM_GAP = 2500
CAP_GAP = 3000
MIM_AREA = 5625e6         # nm2, largest MIM of one device (MIM.g)
UNIT_SPAN = 20000         # aimed width of one unit of a matched pair
CENTRE = 100000
SPINE_ROOM = 3000         # spines may pass a level this far beyond its devices
SPINE_REACH = 30000       # or this far from the axis, whichever is more
HANG_CLEAR = 1500         # hung capacitor to a level's spine room or a channel's tracks
CHANNEL_GUESS = 5000      # channel height assumed while the capacitors are placed
STEP = 50                 # grid of riser and spine positions

# Routing widths and spaces in nm
HEAVY = {"vdd", "vss", "tail"}
RISER = {False: 300, True: 1000}
TRACK = {False: 300, True: 1500}
SPINE = {False: 400, True: 2000}
SPACE = 300
TRACK_SPACE = 400
CHANNEL_MARGIN = 600
CHANNEL_MIN = 2000

# Left and right halves of the amplifier
PAIRS = {
    "inp": "inn", "outp": "outn", "o1p": "o1n", "dp": "dn", "lp": "ln",
    "zap": "zan", "zbp": "zbn", "zcp": "zcn", "zdp": "zdn", "sbp": "sbn", "scp": "scn", "sdp": "sdn",
}
MIRROR = PAIRS | {right: left for left, right in PAIRS.items()}
PORTS = "vdd vss inp inn outp outn o1p o1n vbp vcmfb rst sel1 sel12 nsel12 sel124 vbs".split()


def mirror(net):
    return MIRROR.get(net, net)


def nm(microns):
    return int(round(microns * 1000))


def snap(value, grid=10):
    return int(grid * round(value / grid))


def via_count(size, pitch=VIA + VIA_SPACE):
    return max(1, (size - 2 * VIA_ENCLOSURE - VIA) // pitch + 1)


@dataclass
class Pin:
    net: str
    x1: int
    x2: int
    y1: int
    y2: int
    layer: str = "metal2"
    sides: tuple = ("up", "down")
    fixed: int = None
    level: int = 0
    side: str = ""


@dataclass
class Unit:
    device: str
    kind: str
    finger: int
    length: int
    fingers: int
    drain: str
    gate: str
    source: str
    x: int = 0
    cell: object = None
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    width: int = 0


class Level:
    """One row of the floorplan, drawn in its own y with x about the axis."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.instances = []
        self.pins = []
        self.blocked = []
        self.offset = 0
        self.side_shapes = []
        self.side_instances = []
        self.hung = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def vias(self, layer, x1, y1, x2, y2):
        """Fill a box with a via array, enclosed on every side."""
        nx, ny = via_count(x2 - x1), via_count(y2 - y1)
        span_x = nx * VIA + (nx - 1) * VIA_SPACE
        span_y = ny * VIA + (ny - 1) * VIA_SPACE
        left = snap((x1 + x2 - span_x) / 2, 5)
        bottom = snap((y1 + y2 - span_y) / 2, 5)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (VIA + VIA_SPACE), bottom + j * (VIA + VIA_SPACE)
                self.box(layer, x, y, x + VIA, y + VIA)

    def place(self, cell, x, y, flip=False):
        self.instances.append((cell, x, y, flip))

    def reach(self, layout):
        box = self.extent(layout)
        return max(-box.left, box.right, SPINE_REACH) + SPINE_ROOM

    def extent(self, layout):
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        for cell, x, y, flip in self.instances:
            outline = layout.cell(cell).bbox()
            if flip:
                outline = outline.transformed(db.Trans(db.Trans.M90, 0, 0))
            box += outline.moved(x, y)
        return box


class Kit:
    """PCell variants of the kit, made one at a time, with the geometry that the routing needs."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        if db.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def cell(self, pcell, **parameters):
        key = (pcell, tuple(sorted(parameters.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(pcell, LIBRARY, parameters)
            if cell is None:
                raise RuntimeError(f"{LIBRARY} gave no {pcell} for {parameters}")
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def transistor(self, unit):
        width = unit.finger * unit.fingers
        cell = self.cell(unit.kind, w=f"{width / 1000:g}u", l=f"{unit.length / 1000:g}u", ng=str(unit.fingers))
        active = self.boxes(cell, "activ")
        left = min(box.left for box in active)
        unit.cell = cell.cell_index()
        unit.strips = [(box.left + box.right) // 2 - left for box in self.boxes(cell, "metal1")]
        unit.gates = [(box.left - left, box.right - left) for box in self.boxes(cell, "gatpoly")]
        unit.width = max(box.right for box in active) - left
        if len(unit.strips) != unit.fingers + 1 or len(unit.gates) != unit.fingers:
            raise RuntimeError(f"{unit.device}: the PCell drew {len(unit.strips)} strips and {len(unit.gates)} gates for {unit.fingers} fingers")
        return unit


# Device units

def split(total, parts):
    """Whole numbers that add up to total, as equal as can be, larger ones first."""
    base, extra = divmod(total, parts)
    return [base + (index < extra) for index in range(parts)]


def units(device, counts=None, parts=1, nets=None):
    """Split one schematic device into PCell units of whole fingers, keeping its W and L."""
    kind = "pmos" if device.model.endswith("pmos") else "nmos"
    drain, gate, source = nets or device.nets[:3]
    fingers = device.ng
    if device.w / fingers * 1000 > FINGER_MAX:
        fingers *= math.ceil(device.w / fingers * 1000 / FINGER_MAX)
    finger = snap(nm(device.w / fingers))
    counts = counts or split(fingers, parts)
    return [Unit(device.name, kind, finger, nm(device.l), count, drain, gate, source) for count in counts if count]


def interleave(left, right):
    """ABBA ABBA ... from the units of two matched devices."""
    order = []
    for index, (a, b) in enumerate(zip(left, right)):
        order += [a, b] if index % 2 == 0 else [b, a]
    return order


def pack(intervals, space):
    """Left-edge packing: {key: row} for {key: (x1, x2)}."""
    ends, rows = [], {}
    for key, (x1, x2) in sorted(intervals.items(), key=lambda item: item[1]):
        row = next((index for index, end in enumerate(ends) if end + space <= x1), len(ends))
        if row == len(ends):
            ends.append(x2)
        ends[row] = x2
        rows[key] = row
    return rows


@dataclass
class Segment:
    units: list
    well: str = None
    centre: int = None
    span: tuple = (0, 0)


def buses(units, name):
    """Pack the source and drain buses over the Activ and the gate buses above it, for one segment."""
    low = min(unit.finger for unit in units)
    high = max(unit.finger for unit in units)

    # pack the source and drain buses, each over every strip of its net
    reach = {}
    for unit in units:
        for index, strip in enumerate(unit.strips):
            net = unit.source if index % 2 == 0 else unit.drain
            x = unit.x + strip
            x1, x2 = reach.get(net, (x - 145, x + 145))
            reach[net] = (min(x1, x - 145), max(x2, x + 145))
    for net, (x1, x2) in reach.items():
        if x2 - x1 < BUS_LENGTH:
            middle = snap((x1 + x2) / 2)
            reach[net] = (middle - BUS_LENGTH // 2, middle + BUS_LENGTH // 2)
    rows = pack(reach, BUS_SPACE + 100)
    count = max(rows.values()) + 1
    room = low - 2 * BUS_MARGIN
    height = min(BUS_MAX, (room - (count - 1) * BUS_SPACE) // count) // 10 * 10
    if height < BUS_MIN:
        raise RuntimeError(f"{name}: {count} buses do not fit on fingers of {low} nm")
    gap = (room - count * height) // (count - 1) // 10 * 10 if count > 1 else 0
    places = {net: BUS_MARGIN + row * (height + gap) for net, row in rows.items()}
    sources = {net: (x1, x2, places[net], places[net] + height) for net, (x1, x2) in reach.items()}

    # pack the gate buses; a shorted dummy ties its gate to its own strip instead
    spread = {}
    for unit in units:
        if not unit.gate == unit.drain == unit.source:
            x1, x2 = spread.get(unit.gate, (unit.x, unit.x + unit.width))
            spread[unit.gate] = (min(x1, unit.x), max(x2, unit.x + unit.width))
    tracks = pack(spread, 2 * UNIT_GAP)
    gates = {net: (x1, x2, high + 360 + tracks[net] * GATE_PITCH) for net, (x1, x2) in spread.items()}
    return sources, gates, high


def device_level(kit, name, segments):
    """A row of transistor units, with buses over the Activ, gate buses above, ties below and wells."""
    level = Level(name)
    for segment in segments:
        for unit in segment.units:
            kit.transistor(unit)

    # place the segments, one of them on its given centre
    contents = [sum(unit.width for unit in s.units) + UNIT_GAP * (len(s.units) - 1) for s in segments]
    widths = [max(SEGMENT_MIN, content) for content in contents]
    anchor = next((index for index, s in enumerate(segments) if s.centre is not None), None)
    if anchor is None:
        start = -(sum(widths) + SEGMENT_GAP * (len(segments) - 1)) // 2
    else:
        start = segments[anchor].centre - widths[anchor] // 2 - sum(widths[:anchor]) - SEGMENT_GAP * anchor
    start = snap(start)
    for segment, width, content in zip(segments, widths, contents):
        x = start + snap((width - content) / 2)
        for unit in segment.units:
            unit.x = x
            x += unit.width + UNIT_GAP
        segment.span = (start, start + width)
        start += width + SEGMENT_GAP

    for segment in segments:
        sources, gates, high = buses(segment.units, name)
        for net, (x1, x2, y1, y2) in sources.items():
            level.box("metal2", x1, y1, x2, y2)
            level.pins.append(Pin(net, x1, x2, y1, y2))
        for net, (x1, x2, y) in gates.items():
            level.box("metal2", x1, y - 150, x2, y + 150)
            level.pins.append(Pin(net, x1, x2, y - 150, y + 150))

        # draw each unit with its strips on the buses and its gates joined above the Activ
        for unit in segment.units:
            level.place(unit.cell, unit.x, 0)
            for index, strip in enumerate(unit.strips):
                x = unit.x + strip
                _, _, y1, y2 = sources[unit.source if index % 2 == 0 else unit.drain]
                level.box("metal1", x - 145, y1, x + 145, y2)
                level.vias("via1", x - 145, y1, x + 145, y2)
            centres = [unit.x + (a + b) // 2 for a, b in unit.gates]
            left = min(unit.x + unit.gates[0][0], centres[0] - 150)
            right = max(unit.x + unit.gates[-1][1], centres[-1] + 150)
            top = unit.finger
            level.box("gatpoly", left, top + 140, right, top + 540)
            for x in centres:
                level.box("cont", x - 80, top + 280, x + 80, top + 440)
            if unit.gate == unit.drain == unit.source:
                strip = unit.x + unit.strips[0]
                level.box("metal1", strip - 80, top + 220, right, top + 500)
                level.box("metal1", strip - 80, top - 500, strip + 80, top + 500)
                continue
            middle = snap((left + right) / 2)
            level.box("metal1", min(left, middle - 200), top + 220, max(right, middle + 200), top + 500)
            y = gates[unit.gate][2]
            level.box("metal1", middle - 150, top + 220, middle + 150, y + 150)
            level.box("via1", middle - 95, y - 95, middle + 95, y + 95)

        # tie the segment to its well or the substrate
        x1, x2 = segment.span
        length = (x2 - x1) // 10 * 10
        kind = "ntap1" if segment.well else "ptap1"
        tie = kit.cell(kind, w=f"{length / 1000:g}u", l=f"{TIE_HEIGHT / 1000:g}u")
        bottom = -TIE_GAP - TIE_HEIGHT
        level.place(tie.cell_index(), x1, bottom)
        centre = bottom + TIE_HEIGHT // 2
        level.box("metal2", x1, centre - 150, x1 + length, centre + 150)
        for x in range(x1 + 500, x1 + length - 400, 1000):
            level.box("via1", x - 95, centre - 95, x + 95, centre + 95)
        level.pins.append(Pin(segment.well or "vss", x1, x1 + length, centre - 150, centre + 150, sides=("down",)))
        if segment.well:
            level.box("nwell", x1 - WELL_MARGIN, bottom - WELL_MARGIN, x2 + WELL_MARGIN, high + 310 + WELL_MARGIN)
            # one pSD over the row, as the units' own are closer than pSD.b allows
            level.box("psd", x1 - 180, -300, x2 + 180, high + 300)
    return level


# Passive items

def resistor(kit, level, x, device, nets, direction=1):
    """One rppd PCell, bent into stripes when long; returns the x past it.

    A bent rppd's l is one stripe, chosen so that the body with its turns is as long as the schematic's
    straight resistor, which LVS compares. Series segments were tried first, and the extracted transient
    stalled on their junctions at ss_cold."""
    width, length = nm(device.w), nm(device.l)
    bends = math.ceil(length / RESISTOR_SEGMENT) - 1
    bends += bends == 1  # one bend leaves both heads too close for two pins
    stripe = snap((length - bends * (2 * width + RESISTOR_SPACE)) / (bends + 1))
    cell = kit.cell("rppd", w=f"{width / 1000:g}u", l=f"{stripe / 1000:g}u", b=str(bends), ps=f"{RESISTOR_SPACE / 1000:g}u")
    body = cell.bbox()
    span = (bends + 1) * width + bends * RESISTOR_SPACE
    left = x if direction > 0 else x - span
    level.place(cell.cell_index(), left, 0)
    heads = sorted(kit.boxes(cell, "metal1"), key=lambda box: box.left)
    ends = heads if direction > 0 else heads[::-1]
    for net, head in zip(nets, ends):
        centre = left + (head.left + head.right) // 2
        y = (head.bottom + head.top) // 2
        level.box("via1", centre - 95, y - 95, centre + 95, y + 95)
        level.box("metal2", centre - 600, y - 200, centre + 600, y + 200)
        sides = ("down", "up") if y < body.center().y else ("up", "down")
        level.pins.append(Pin(net, centre - 600, centre + 600, y - 200, y + 200, sides=sides))
    return (left + span + ITEM_GAP) if direction > 0 else (left - ITEM_GAP)


def capacitor(kit, level, x, device, nets, direction=1):
    """A cap_cmim with both plates taken up to Metal3 pads above it; returns the x past it.

    A capacitor over the kit's largest MIM area (MIM.g) is drawn as equal columns in parallel."""
    width, length = nm(device.w), nm(device.l)
    columns = math.ceil(width * length / MIM_AREA)
    piece = snap(width / columns)
    cell = kit.cell("cmim", w=f"{piece / 1000:g}u", l=f"{length / 1000:g}u")
    top_net, bottom_net = nets
    pad_y = length + 2000
    for _ in range(columns):
        left = x if direction > 0 else x - piece
        level.place(cell.cell_index(), left, 0)
        quarter = piece // 4
        plate_x = snap(left + quarter if direction > 0 else left + piece - quarter)
        top_x = snap(left + piece - quarter if direction > 0 else left + quarter)

        # take the bottom plate up to the pad on a Metal5 tab
        level.box("metal5", plate_x - 500, length, plate_x + 500, pad_y + 500)

        # take the top plate on a TopMetal1 tab to a TopVia1 clear of the Metal5 plate
        level.box("topmetal1", top_x - 820, length - 1000, top_x + 820, pad_y + 820)
        level.box("topvia1", top_x - TOPVIA // 2, pad_y - TOPVIA // 2, top_x + TOPVIA // 2, pad_y + TOPVIA // 2)
        level.box("metal5", top_x - 500, pad_y - 500, top_x + 500, pad_y + 500)

        # bring both plates down to Metal3 pads
        for x_pad, net in ((plate_x, bottom_net), (top_x, top_net)):
            for layer in ("metal4", "metal3"):
                level.box(layer, x_pad - 400, pad_y - 400, x_pad + 400, pad_y + 400)
            level.vias("via4", x_pad - 400, pad_y - 400, x_pad + 400, pad_y + 400)
            level.vias("via3", x_pad - 400, pad_y - 400, x_pad + 400, pad_y + 400)
            level.pins.append(Pin(net, x_pad - 400, x_pad + 400, pad_y - 400, pad_y + 400, layer="metal3", sides=("up",), fixed=x_pad))
        level.blocked.append((left - 1300, left + piece + 1300))
        x = (left + piece + CAP_GAP) if direction > 0 else (left - CAP_GAP)
    return x


def mirrored(level):
    """Copy every shape, instance and pin of the level to the other side of the axis."""
    for layer, box in list(level.shapes):
        level.shapes.append((layer, box.transformed(db.Trans(db.Trans.M90, 0, 0))))
    for cell, x, y, flip in list(level.instances):
        level.instances.append((cell, -x, y, not flip))
    for pin in list(level.pins):
        fixed = None if pin.fixed is None else -pin.fixed
        level.pins.append(Pin(mirror(pin.net), -pin.x2, -pin.x1, pin.y1, pin.y2, pin.layer, pin.sides, fixed))
    level.blocked += [(-x2, -x1) for x1, x2 in level.blocked]


def span(kit, device):
    """Width and height of a hung capacitor with its pads."""
    box = kit.cell("cmim", w=f"{nm(device.w) / 1000:g}u", l=f"{nm(device.l) / 1000:g}u").bbox()
    return box.width(), nm(device.l) + 2820 - box.bottom


def hang(kit, layout, level, device, nets, inner, right="mirror"):
    """Hang a capacitor beside the level, its pads at the level's top and its body reaching down past it.

    The capacitor lies left of the axis from -inner outwards, with its mirror image right of it, or
    with right as (device, nets) another capacitor there, or with right None nothing."""
    scratch = Level("")
    capacitor(kit, scratch, -inner, device, nets, -1)
    if right == "mirror":
        mirrored(scratch)
    elif right is not None:
        capacitor(kit, scratch, inner, *right)
    top = max(box.top for _, box in scratch.shapes)
    shift = level.extent(layout).top - top
    level.side_shapes += [(layer, box.moved(0, shift)) for layer, box in scratch.shapes]
    level.side_instances += [(cell, x, y + shift, flip) for cell, x, y, flip in scratch.instances]
    for pin in scratch.pins:
        pin.y1 += shift
        pin.y2 += shift
        level.pins.append(pin)
    boxes = [layout.cell(cell).bbox().transformed(db.Trans(db.Trans.M90 if flip else db.Trans.R0, x, y))
             for cell, x, y, flip in scratch.instances]
    outer = max(max(-box.left, box.right) for box in boxes)
    level.hung.append((inner, outer, min(box.bottom for box in boxes) + shift))


def column_plan(layout, levels, items):
    """Pick a level and a distance from the axis for each capacitor, the lowest that keeps the cell narrowest.

    Heights of the channels are guesses here; the floorplan moves a level up where a guess was short."""
    tops, bottoms, y = [], [], 0
    for number, level in enumerate(levels):
        box = level.extent(layout)
        y += CHANNEL_GUESS
        bottoms.append(y)
        y += box.height()
        tops.append(y)
    reach = [level.reach(layout) for level in levels]
    edges = [0] + tops
    lanes = [max(reach[max(0, c - 1)], reach[min(len(levels) - 1, c)]) for c in range(len(levels) + 1)]
    hung, plan = [], []
    for width, height in items:
        best = None
        for number in range(len(levels)):
            top, bottom = tops[number], tops[number] - height
            if bottom < 0:
                continue
            inner = max([reach[j] for j in range(len(levels)) if bottoms[j] < top and tops[j] > bottom]
                        + [lanes[c] for c in range(len(levels) + 1)
                           if edges[c] < top and (bottoms[c] if c < len(levels) else math.inf) > bottom])
            inner += HANG_CLEAR
            for _, outer, low, high in hung:
                if low < top and high + CHANNEL_GUESS + CAP_GAP > bottom:
                    inner = max(inner, outer + CAP_GAP)
            inner = snap(inner, STEP)

            # the pads' tracks run to the axis, under nothing hung higher up
            ceiling = bottoms[number + 1] if number + 1 < len(levels) else math.inf
            if any(other < inner + width + CAP_GAP and low < ceiling and high > top for other, _, low, high in hung):
                continue
            # a few microns wider is worth a lower level, which leaves room above
            score = (math.ceil((inner + width) / 4000), number)
            if best is None or score < best[0]:
                best = (score, inner, number)
        _, inner, number = best
        hung.append((inner, inner + width, tops[number] - height, tops[number]))
        lanes[number + 1] = max(lanes[number + 1], inner + width)
        plan.append((number, inner))
    return plan


# Routing: Metal3 risers from the pins, Metal4 tracks in the channels between levels,
# Metal5 spines across levels. Channel c lies below level c.

class Occupancy:
    """Spans taken on one metal: slot -> [(x1, x2, y1, y2, net, x)]. A wire may lie on one of its own net."""

    def __init__(self):
        self.used = {}

    def free(self, slots, x1, x2, net=None, x=None):
        for slot, y1, y2 in slots:
            for a, b, c, e, owner, centre in self.used.get(slot, ()):
                if b > x1 and a < x2 and e > y1 and c < y2 and not (owner == net and centre == x):
                    return False
        return True

    def take(self, slots, x1, x2, net=None, x=None):
        for slot, y1, y2 in slots:
            self.used.setdefault(slot, []).append((x1, x2, y1, y2, net, x))


class Router:
    def __init__(self, levels):
        self.levels = levels
        self.risers = []      # (pin, x, width)
        self.spines = {}      # net: [(x, width)]
        self.tracks = {}      # channel: {net: (x1, x2, width, row)}
        self.m3 = Occupancy()
        self.m5 = Occupancy()

    @staticmethod
    def channel(pin):
        return pin.level + (pin.side == "up")

    def choose_sides(self):
        """Send each pin towards the nearest other level that its net reaches."""
        reach = {}
        for number, level in enumerate(self.levels):
            for pin in level.pins:
                pin.level = number
                reach.setdefault(pin.net, set()).add(number)
        for level in self.levels:
            for pin in level.pins:
                others = reach[pin.net] - {pin.level}
                above = min((other - pin.level for other in others if other > pin.level), default=math.inf)
                below = min((pin.level - other for other in others if other < pin.level), default=math.inf)
                wanted = "up" if above <= below else "down"
                pin.side = wanted if wanted in pin.sides else pin.sides[0]

    def allowed(self, pin, x, width):
        if pin.fixed is not None:
            return x == pin.fixed
        vias = via_count(width) * (VIA + VIA_SPACE) - VIA_SPACE
        return pin.x1 + vias // 2 + VIA_ENCLOSURE <= x <= pin.x2 - vias // 2 - VIA_ENCLOSURE

    def slots(self, pin):
        """The level from the pin to the edge it leaves by, and the whole channel beyond."""
        span = (pin.y1, math.inf) if pin.side == "up" else (-math.inf, pin.y2)
        return [(("level", pin.level), *span), (("channel", self.channel(pin)), -math.inf, math.inf)]

    def fits(self, pin, x, width):
        return self.allowed(pin, x, width) and self.m3.free(self.slots(pin), x - width // 2 - SPACE, x + width // 2 + SPACE, (pin.net, width), x)

    def take(self, pin, x, width):
        self.m3.take(self.slots(pin), x - width // 2, x + width // 2, (pin.net, width), x)
        self.risers.append((pin, x, width))

    def twin(self, pin):
        """The pin's mirror image in its level, which may be the pin itself."""
        for other in self.levels[pin.level].pins:
            if other.net == mirror(pin.net) and (other.x1, other.x2) == (-pin.x2, -pin.x1) and other.side == pin.side \
                    and (other.net != pin.net or (other.y1, other.y2) == (pin.y1, pin.y2)):
                return other
        return None

    def place_pin(self, pin, done):
        """Risers of one pin and of its mirror image together, at x and -x."""
        heavy = pin.net in HEAVY
        width = RISER[heavy]
        count = max(1, (pin.x2 - pin.x1) // 15000) if heavy else 1
        other = self.twin(pin)
        done.update({id(pin), id(other)})
        if count > 1:
            targets = [pin.x1 + (pin.x2 - pin.x1) * (index + 0.5) / count for index in range(count)]
            if other is pin:
                targets = [t for t in targets if t < -width] + [0] * (count % 2)
        else:
            pins = [p for level in self.levels for p in level.pins if p.net == pin.net]
            targets = [sum(p.x1 + p.x2 for p in pins) / 2 / len(pins)]
        for target in targets:
            if pin.fixed is None:
                low, high = math.ceil(pin.x1 / STEP), math.floor(pin.x2 / STEP)
                shared = {x for p, x, _ in self.risers if p.net == pin.net and p.level == pin.level and p.side == pin.side}
                spots = sorted(range(low * STEP, high * STEP + 1, STEP), key=lambda x: (x not in shared, abs(x - target), x))
            else:
                spots = [pin.fixed]
            for x in spots:
                if other is None:
                    places = [(pin, x)]
                elif other is pin and x == 0:
                    places = [(pin, 0)]
                elif abs(x) * 2 >= width + 2 * SPACE:
                    places = [(pin, x), (other, -x)]
                else:
                    continue
                if all(self.fits(p, spot, width) for p, spot in places):
                    for p, spot in places:
                        self.take(p, spot, width)
                    break
            else:
                raise RuntimeError(f"no room for a riser of {pin.net} in level {self.levels[pin.level].name}")

    def spine_fits(self, net, channels, x, width):
        low, high = min(channels), max(channels)
        slots = [(("channel", c), 0, 1) for c in range(low, high + 1)] + [(("level", i), 0, 1) for i in range(low, high)]
        x1, x2 = x - width // 2 - SPACE, x + width // 2 + SPACE
        blocked = [span for i in range(low, high) for span in self.levels[i].blocked]
        return self.m5.free(slots, x1, x2, net, x) and all(b <= x1 or a >= x2 for a, b in blocked), slots

    def join(self, net, channels):
        """One Metal5 spine across the channels of a net, or a mirrored pair for a net and its twin."""
        partner = mirror(net)
        width = SPINE[net in HEAVY]
        nets = [net] if partner == net or partner not in channels else [net, partner]
        xs = [x for pin, x, _ in self.risers if pin.net == net]
        target = snap(sum(xs) / len(xs), STEP)
        for distance in range(0, 400000, STEP):
            for x in (target - distance, target + distance):
                places = list(zip(nets, (x, -x)))
                if len(nets) == 2 and abs(x) * 2 < width + 2 * SPACE:
                    continue
                checks = [self.spine_fits(n, channels[n], spot, width) for n, spot in places]
                if all(ok for ok, _ in checks):
                    for (n, spot), (_, slots) in zip(places, checks):
                        self.m5.take(slots, spot - width // 2, spot + width // 2, n, spot)
                        self.spines[n] = [(spot, width)]
                    return
        raise RuntimeError(f"no room for a spine of {net}")

    def route(self):
        self.choose_sides()
        done = set()
        pins = [pin for level in self.levels for pin in level.pins]
        pins.sort(key=lambda pin: (pin.fixed is None, pin.x2 - pin.x1))
        for pin in pins:
            if id(pin) not in done:
                self.place_pin(pin, done)

        # join the channels of each net
        channels = {}
        for pin, x, width in self.risers:
            channels.setdefault(pin.net, set()).add(self.channel(pin))
        for net in sorted(channels, key=lambda n: (n not in HEAVY, n)):
            if len(channels[net]) > 1 and net not in self.spines:
                self.join(net, channels)

        # pack the tracks of each channel
        for channel in range(len(self.levels) + 1):
            spans = {}
            for pin, x, width in self.risers:
                if self.channel(pin) == channel:
                    spans.setdefault(pin.net, []).append(x)
            intervals = {}
            for net, xs in spans.items():
                xs = xs + [x for x, _ in self.spines.get(net, [])]
                half = max(SPINE[net in HEAVY], RISER[net in HEAVY]) // 2 + 100
                x1, x2 = min(xs) - half, max(xs) + half
                if x2 - x1 < 1200:
                    x1, x2 = snap((x1 + x2) / 2) - 600, snap((x1 + x2) / 2) + 600
                intervals[net] = (x1, x2)
            rows = pack(intervals, TRACK_SPACE)
            self.tracks[channel] = {net: (*intervals[net], TRACK[net in HEAVY], rows[net]) for net in intervals}


def floorplan(layout, levels, router):
    """Stack the levels and channels, then draw every level, riser, track and spine into the cell."""
    cell = layout.create_cell("ota")
    index = {name: layout.layer(*LAYERS[name]) for name in LAYERS}

    # size each channel from its rows of tracks
    rows = {}
    for channel, tracks in router.tracks.items():
        heights = {}
        for net, (x1, x2, width, row) in tracks.items():
            heights[row] = max(heights.get(row, 0), width)
        y, places = CHANNEL_MARGIN, {}
        for row in sorted(heights):
            places[row] = y + heights[row] // 2
            y += heights[row] + TRACK_SPACE
        rows[channel] = (places, max(CHANNEL_MIN, y - TRACK_SPACE + CHANNEL_MARGIN) if heights else CHANNEL_MIN)

    # stack the levels and channels from the bottom, raising a level until what hangs from it clears the rows below
    lanes = {channel: max([max(-x1, x2) for x1, x2, _, _ in tracks.values()], default=0)
             for channel, tracks in router.tracks.items()}
    reach = [level.reach(layout) for level in levels]
    y, bottoms, edges, hung = 0, {}, [], []
    for number, level in enumerate(levels):
        bottoms[number] = y
        y += rows[number][1]
        extent = level.extent(layout)
        level.offset = snap(y - extent.bottom)
        for inner, outer, low in level.hung:
            if reach[number] + HANG_CLEAR > inner or lanes[number] + HANG_CLEAR > inner:
                raise RuntimeError(f"a capacitor hung at {inner} nm from the axis meets level {level.name}")
            floor = 0
            for j, (bottom, top) in enumerate(edges):
                if reach[j] + HANG_CLEAR > inner:
                    floor = max(floor, top + HANG_CLEAR)
                if lanes[j] + HANG_CLEAR > inner:
                    floor = max(floor, bottom)
            for other_inner, other_outer, host in hung:
                if other_inner < outer + CAP_GAP and inner < other_outer + CAP_GAP:
                    if host + 1 >= number:
                        raise RuntimeError(f"two capacitors hung at {inner} and {other_inner} nm from the axis overlap")
                    floor = max(floor, edges[host + 1][0] + CAP_GAP)
            level.offset = max(level.offset, snap(floor - low + 5, 10))
            hung.append((inner, outer, number))
        edges.append((level.offset + extent.bottom, level.offset + extent.top))
        y = level.offset + extent.top
    bottoms[len(levels)] = y
    track_y = {(channel, net): bottoms[channel] + rows[channel][0][row]
               for channel, tracks in router.tracks.items() for net, (_, _, _, row) in tracks.items()}

    def put(layer, box):
        cell.shapes(index[layer]).insert(box)

    def vias(layer, x1, y1, x2, y2):
        scratch = Level("")
        scratch.vias(layer, x1, y1, x2, y2)
        for name, box in scratch.shapes:
            put(name, box)

    # draw the levels
    for level in levels:
        for layer, box in level.shapes + level.side_shapes:
            put(layer, box.moved(0, level.offset))
        for child, x, y_place, flip in level.instances + level.side_instances:
            transform = db.Trans(db.Trans.M90, x, y_place + level.offset) if flip else db.Trans(x, y_place + level.offset)
            cell.insert(db.CellInstArray(child, transform))

    # draw the risers
    for pin, x, width in router.risers:
        offset = levels[pin.level].offset
        y1, y2 = pin.y1 + offset, pin.y2 + offset
        channel = router.channel(pin)
        half = router.tracks[channel][pin.net][2] // 2
        ty = track_y[(channel, pin.net)]
        if pin.layer == "metal2":
            vias("via2", x - width // 2, y1, x + width // 2, y2)
        if pin.side == "up":
            put("metal3", db.Box(x - width // 2, y1, x + width // 2, ty + half))
        else:
            put("metal3", db.Box(x - width // 2, ty - half, x + width // 2, y2))
        vias("via3", x - width // 2, ty - half, x + width // 2, ty + half)

    # draw the tracks
    for channel, tracks in router.tracks.items():
        for net, (x1, x2, width, row) in tracks.items():
            ty = track_y[(channel, net)]
            put("metal4", db.Box(x1, ty - width // 2, x2, ty + width // 2))

    # draw the spines
    for net, spines in router.spines.items():
        ys = [track_y[(channel, net)] for channel in router.tracks if net in router.tracks[channel]]
        half = TRACK[net in HEAVY] // 2
        for x, width in spines:
            put("metal5", db.Box(x - width // 2, min(ys) - half, x + width // 2, max(ys) + half))
            for ty in ys:
                vias("via4", x - width // 2, ty - half, x + width // 2, ty + half)

    # label the ports on a spine or a track
    for net in PORTS:
        if router.spines.get(net):
            x, width = router.spines[net][0]
            ys = [track_y[(channel, net)] for channel in router.tracks if net in router.tracks[channel]]
            spot, number = (x, snap((min(ys) + max(ys)) / 2)), LAYERS["metal5"][0]
        else:
            channel = min(c for c in router.tracks if net in router.tracks[c])
            x1, x2, width, _ = router.tracks[channel][net]
            spot, number = (snap((x1 + x2) / 2), track_y[(channel, net)]), LAYERS["metal4"][0]
        cell.shapes(layout.layer(number, LABEL_TYPE)).insert(db.Text(net, db.Trans(*spot)))
        cell.shapes(layout.layer(number, PIN_TYPE)).insert(db.Box(spot[0] - 100, spot[1] - 100, spot[0] + 100, spot[1] + 100))
    return cell


def wrap(kit, sequence, limit, group):
    """Rows of whole groups of units, each row no wider than limit where it can be."""
    for unit in sequence:
        kit.transistor(unit)
    groups = [sequence[index:index + group] for index in range(0, len(sequence), group)]
    total = sum(unit.width + UNIT_GAP for unit in sequence)
    count = min(len(groups), max(1, math.ceil(total / limit)))
    sizes = split(len(groups), count)
    rows, start = [], 0
    for size in sizes:
        rows.append([unit for g in groups[start:start + size] for unit in g])
        start += size
    return rows


def tail_rows(kit, d, limit):
    """The tail in rows of units of about 8 fingers, with its bias diode and the bleed replica mid-row."""
    tail = units(d["xtail"], parts=max(1, round(d["xtail"].ng / 8)))
    middle = units(d["xtbd"]) + units(d["xblt"])
    for unit in tail + middle:
        kit.transistor(unit)
    total = sum(unit.width + UNIT_GAP for unit in tail + middle)
    count = max(1, math.ceil(total / limit))
    inner = min(len(tail), max(0, round(len(tail) / count) - 1)) if count > 1 else len(tail)
    sizes = split(len(tail) - inner, count - 1) if count > 1 else []
    sizes = sizes[:count // 2] + [inner] + sizes[count // 2:]
    rows, rest = [], list(tail)
    for size in sizes:
        rows.append(rest[:size])
        rest = rest[size:]
    centre = rows[count // 2]
    half = len(centre) // 2
    if len(centre) % 2:
        rows[count // 2] = centre[:half] + middle[:1] + [centre[half]] + middle[1:] + centre[half + 1:]
    else:
        rows[count // 2] = centre[:half] + middle + centre[half:]
    return rows


def draw(layout):
    d = circuit("ota")
    kit = Kit(layout)

    def pair(left, right, parts=None):
        span = d[left].ng * (d[left].l + 0.38) * 1000
        parts = parts or min(d[left].ng, 2 * max(1, round(span / (2 * UNIT_SPAN))))
        return interleave(units(d[left], parts=parts), units(d[right], parts=parts))

    def dummy():
        return units(d["xinp"], counts=[2], nets=("tail", "tail", "tail"))[0]

    def alone(name):
        return Segment(units(d[name]), well="vdd" if d[name].model.endswith("pmos") else None)

    # mirror the segment switches and load gates about the reset switch
    def switch_level():
        nmos = units(d["xslnp"]) + [unit for letter in "dcb" for unit in units(d[f"xs{letter}p"])] + units(d["xrst"])
        nmos += [unit for letter in "bcd" for unit in units(d[f"xs{letter}n"])] + units(d["xslnn"])

        # A hold's 1 um fingers leave room for two buses only, so each hold is a segment of its own.
        holds = [alone(f"xh{letter}p") for letter in "dcb"] + [alone(f"xh{letter}n") for letter in "bcd"]
        segments = [alone("xslpp")] + holds[:3] + [Segment(nmos)] + holds[3:] + [alone("xslpn")]
        level = device_level(kit, "switch", segments)

        # fix each hold's risers at the far ends of its buses, which overlap for most of their length
        for segment in holds:
            unit = segment.units[0]
            x1, x2 = segment.span
            for pin in level.pins:
                if x1 <= pin.x1 < x2 and pin.net == unit.source:
                    pin.fixed = STEP * math.ceil((pin.x1 + 150) / STEP)
                elif x1 <= pin.x1 < x2 and pin.net == unit.drain:
                    pin.fixed = STEP * math.floor((pin.x2 - 150) / STEP)
        return level

    levels = []
    limit = CENTRE

    # mirror the zero, sense and load parts, then put the divider and the bias resistor outside them
    passive = Level("passive")
    x = -ITEM_GAP // 2
    for letter in "abcd":
        start = "o1p" if letter == "a" else f"s{letter}p"
        x = resistor(kit, passive, x, d[f"xrz{letter}p"], (start, f"z{letter}p"), -1)
    x = resistor(kit, passive, x, d["xrsp"], ("o1p", "cmg"), -1)
    x = capacitor(kit, passive, x, d["xcsp"], ("o1p", "cmg"), -1)
    left = capacitor(kit, passive, x, d["xclp"], ("lp", "vss"), -1) + CAP_GAP - ITEM_GAP
    mirrored(passive)
    right = -left
    for name in ("xrc1", "xrc2"):
        left = resistor(kit, passive, left, d[name], d[name].nets[:2], -1)
    for name in ("xrc3", "xrc4", "xgrb"):
        right = resistor(kit, passive, right, d[name], d[name].nets[:2])
    levels.append(passive)

    # interleave the second-stage nmos in pairs, with the segment switches above them
    for row, chunk in enumerate(wrap(kit, pair("xdrp", "xdrn"), limit, 4)):
        levels.append(device_level(kit, f"driver{row}", [Segment(chunk)]))
    levels.append(switch_level())

    # interleave the bleeds and loads in pairs
    for name, first, second in (("bleed", "xblp", "xbln"), ("load", "xldp", "xldn")):
        for row, chunk in enumerate(wrap(kit, pair(first, second), limit, 4)):
            levels.append(device_level(kit, f"{name}{row}", [Segment(chunk)]))

    # keep the constant-gm cell together, with the start-up device in a well of its own
    mirror_pmos = Segment(units(d["xgpd"]) + units(d["xgpm"]) + units(d["xgop"]), well="vdd")
    mirror_nmos = Segment(units(d["xgmd"]) + units(d["xgmk"]) + units(d["xgon"]))
    levels.append(device_level(kit, "constant_gm", [alone("xgst"), mirror_pmos, mirror_nmos]))

    # put the cascodes in the tail well, with the common-mode amplifier, the bleed replica and the nmos bias beside them
    common = Segment(pair("xcma", "xcmb", 2), well="cmt")
    replica = Segment(pair("xbip", "xbin", 1), well="rt")
    bias = Segment(units(d["xcmd"]) + units(d["xtbs"]) + units(d["xtrn"]) + units(d["xbld"]))
    for row, chunk in enumerate(wrap(kit, pair("xcpp", "xcpn"), limit, 4)):
        cascode = Segment(chunk, well="tail", centre=0)
        levels.append(device_level(kit, f"cascode{row}", [common, cascode, replica, bias] if row == 0 else [cascode]))

    # lay out the input pair ABBA over BAAB, each row between dummies
    a = units(d["xinp"], parts=4)
    b = units(d["xinn"], parts=4)
    levels.append(device_level(kit, "pair_lower", [Segment([dummy(), b[0], a[0], a[1], b[1], dummy()], well="tail")]))
    levels.append(device_level(kit, "pair_upper", [Segment([dummy(), a[2], b[2], b[3], a[3], dummy()], well="tail")]))

    # interleave the second-stage pmos, with the common-mode current source and the tail reference at the ends
    rows = wrap(kit, pair("xsrp", "xsrn"), limit, 4)
    rows[0] = units(d["xcmt"]) + rows[0]
    rows[-1] = rows[-1] + units(d["xtrp"])
    for row, chunk in enumerate(rows):
        levels.append(device_level(kit, f"source{row}", [Segment(chunk, well="vdd")]))

    # split the tail into rows
    for row, chunk in enumerate(tail_rows(kit, d, limit)):
        levels.append(device_level(kit, f"tail{row}", [Segment(chunk, well="vdd")]))

    # hang the Miller segments and the bias capacitors beside the rows, largest first
    columns = [(d[f"xcc{letter}p"], (f"z{letter}p", "outp"), "mirror") for letter in "dacb"]
    columns.append((d["xcrep"], ("vrep", "vss"), (d["xcpc"], ("vpc", "vss"))))
    columns.append((d["xcbs"], ("vdd", "vbs"), None))
    plan = column_plan(layout, levels, [span(kit, device) for device, _, _ in columns])
    for (device, nets, right), (number, inner) in zip(columns, plan):
        hang(kit, layout, levels[number], device, nets, inner, right)

    # keep spines within reach of the devices of every level they cross
    for level in levels:
        reach = level.reach(layout)
        level.blocked += [(-10 ** 9, -reach), (reach, 10 ** 9)]

    router = Router(levels)
    router.route()
    return floorplan(layout, levels, router)
