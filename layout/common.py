# Drawing helpers for the core cells

import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "mim": (36, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
LABEL_TYPE = 25

# Rules used to build shapes (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
VIA = 0.19
VIA_PAD = 0.38          # square landing pad, large enough for the minimum area of Metal2 to Metal5
WIRE = 0.24             # signal wires on Metal2 to Metal5, below the wide-line width
END = 0.16              # wire end past a via centre, for the end-cap enclosure
PITCH = 0.6             # wire pitch on one layer, room for a landing pad beside a wire

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 0.3u, as a float in SI units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text}")
    return float(found[1]) * SCALES.get(found[2], 1)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Device:
    def __init__(self, name, nets, model, values):
        self.name, self.nets, self.model, self.values = name, nets, model, values

    def um(self, key):
        return number(self.values[key]) * 1e6

    @property
    def w(self):
        return self.um("w")

    @property
    def l(self):
        return self.um("l")

    @property
    def ng(self):
        value = number(self.values.get("ng", "1"))
        if value != int(value) or value < 1:
            raise ValueError(f"{self.name} has ng={value}, not a whole number of fingers")
        return int(value)


def circuit(cell):
    """The devices of the subcircuit cell in circuit/CELL.spice, by instance name."""
    path = ROOT / "circuit" / f"{cell}.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, inside = {}, False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            plain = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            devices[plain[0].lower()] = Device(plain[0].lower(), plain[1:-1], plain[-1].lower(), values)
    if not devices:
        raise ValueError(f"no devices of {cell} in {path}")
    return devices


class Drawing:
    """A cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, left, bottom, right, top):
        if right < left:
            left, right = right, left
        if top < bottom:
            bottom, top = top, bottom
        self.cell.shapes(self.layer(name)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def hwire(self, name, y, left, right, width=WIRE):
        """Horizontal wire whose ends cover a via at either given point."""
        left, right = min(left, right), max(left, right)
        end = max(width / 2, END)
        self.box(name, left - end, y - width / 2, right + end, y + width / 2)

    def vwire(self, name, x, bottom, top, width=WIRE):
        bottom, top = min(bottom, top), max(bottom, top)
        end = max(width / 2, END)
        self.box(name, x - width / 2, bottom - end, x + width / 2, top + end)

    def via(self, x, y, lower, upper, pad=VIA_PAD):
        """Via stack between two of Metal1 to Metal5, with square landing pads."""
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.square(VIAS[level], x, y, VIA)
            self.square(METALS[level], x, y, pad)
            self.square(METALS[level + 1], x, y, pad)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, left, bottom, right, top):
        """A row or column of contacts centred in a box."""
        across, along = right - left, top - bottom
        horizontal = across >= along
        span, other = (across, along) if horizontal else (along, across)
        count = max(1, int((span + CONT_SPACE) // (CONT + CONT_SPACE)))
        start = (span - (count * CONT + (count - 1) * CONT_SPACE)) / 2
        for index in range(count):
            offset = start + index * (CONT + CONT_SPACE)
            if horizontal:
                x, y = left + offset, bottom + (other - CONT) / 2
            else:
                x, y = left + (other - CONT) / 2, bottom + offset
            self.box("cont", x, y, x + CONT, y + CONT)

    def tap(self, left, bottom, right, top, kind):
        """A tie strip: Activ with contacts and Metal1, p+ (substrate) or n+ (well)."""
        self.box("activ", left, bottom, right, top)
        self.box("metal1", left, bottom, right, top)
        self.contacts(left + CONT_IN_ACTIV, bottom + CONT_IN_ACTIV, right - CONT_IN_ACTIV, top - CONT_IN_ACTIV)
        if kind == "p":
            self.box("psd", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    def label(self, name, text, x, y):
        """A port label on a metal, in the top cell."""
        self.cell.shapes(self.layer(name, LABEL_TYPE)).insert(db.DText(text, snap(x), snap(y)))

    def outline(self, pcell, **parameters):
        """The Activ (or MIM) box of a PCell, without placing it."""
        return Part(self, self.layout.create_cell(pcell, "SG13_dev", dict(parameters))).outline()

    def place(self, pcell, x, y, mirror=False, **parameters):
        """Place one SG13_dev PCell with the lower-left corner of its Activ (or MIM) at (x, y); mirror flips it left to right."""
        cell = self.layout.create_cell(pcell, "SG13_dev", dict(parameters))
        if cell is None:
            raise RuntimeError(f"SG13_dev gave no {pcell} for {parameters}")
        part = Part(self, cell)
        turn = db.DCplxTrans(1, 180, True, 0, 0) if mirror else db.DCplxTrans()
        part.transform = turn
        corner = part.outline()
        part.transform = db.DCplxTrans(db.DVector(x - corner.left, y - corner.bottom)) * turn
        self.cell.insert(db.DCellInstArray(cell.cell_index(), part.transform))
        return part


class Part:
    """A placed PCell, with its shapes in the drawing's coordinates."""

    def __init__(self, drawing, cell):
        self.drawing, self.cell, self.transform = drawing, cell, db.DCplxTrans()

    def boxes(self, name):
        region = db.Region(self.cell.begin_shapes_rec(self.drawing.layer(name))).merged()
        return sorted((polygon.bbox().to_dtype(self.drawing.layout.dbu).transformed(self.transform) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    def outline(self):
        """The box around the Activ, or around the MIM of a capacitor."""
        boxes = self.boxes("activ") or self.boxes("mim")
        return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes))

    def strips(self):
        """Metal1 over each source and drain, left to right."""
        return self.boxes("metal1")

    def gates(self):
        return self.boxes("gatpoly")


class GateRow:
    """Transmission gates side by side, NMOS under PMOS, with Metal2 tracks across their rails,
    gate tracks below and above, and a tie strip at either edge."""

    GATE_GAP = 0.2          # Activ to the gate contact pad
    GATE_PAD = 0.3
    WELL_GAP = 0.72         # NMOS Activ to PMOS Activ, across the NWell edge
    TIE = 0.34

    def __init__(self, drawing, y, nmos_width, pmos_width, middle=4, below=2, above=2):
        self.drawing, self.columns = drawing, []
        self.nmos_bottom = y
        gap = max(self.WELL_GAP, 0.4 + (middle - 1) * PITCH - nmos_width - pmos_width)
        self.pmos_bottom = snap(y + nmos_width + gap)
        self.pmos_top = snap(self.pmos_bottom + pmos_width)
        self.middle = [snap(y + 0.2 + index * PITCH) for index in range(middle)]
        pad_below = y - self.GATE_GAP - self.GATE_PAD / 2
        pad_above = self.pmos_top + self.GATE_GAP + self.GATE_PAD / 2
        self.below = [snap(pad_below - index * PITCH) for index in range(below)]
        self.above = [snap(pad_above + index * PITCH) for index in range(above)]
        self.bottom = snap(self.below[-1] - 0.35 - self.TIE)
        self.top = snap(self.above[-1] + 0.35 + self.TIE)

    def offsets(self, nmos, mirror=False):
        """Where the two rails of a gate lie, from the left edge of its Activ."""
        probe = Part(self.drawing, self.drawing.layout.create_cell("nmos", "SG13_dev", {"w": nmos.values["w"], "l": nmos.values["l"], "ng": "1"}))
        if mirror:
            probe.transform = db.DCplxTrans(1, 180, True, 0, 0)
        left = probe.outline().left
        return sorted(strip.center().x - left for strip in probe.strips())

    def add(self, x, nmos, pmos, mirror=False):
        """Place one gate with its left Activ edge at x; returns its column."""
        for device in (nmos, pmos):
            if device.ng != 1:
                raise ValueError(f"{device.name}: a gate in a row has one finger")
        n = self.drawing.place("nmos", x, self.nmos_bottom, mirror, w=nmos.values["w"], l=nmos.values["l"], ng="1")
        p = self.drawing.place("pmos", x, self.pmos_bottom, mirror, w=pmos.values["w"], l=pmos.values["l"], ng="1")
        rails = [(a.center().x, b.center().x) for a, b in zip(n.strips(), p.strips())]
        if any(abs(a - b) > 0.001 for a, b in rails):
            raise ValueError(f"{nmos.name} and {pmos.name} differ in length, so their rails do not line up")
        column = Column(self, n, p, [a for a, _ in rails])
        for rail in column.rails:
            self.drawing.box("metal1", rail - 0.13, self.nmos_bottom, rail + 0.13, self.pmos_top)
        column.pad(n.gates()[0], self.nmos_bottom, -1)
        column.pad(p.gates()[0], self.pmos_top, 1)
        self.columns.append(column)
        return column

    def finish(self, left, right):
        """Wells, implant and tie strips from left to right."""
        d = self.drawing
        d.box("psd", left + 0.3, self.pmos_bottom - 0.3, right - 0.3, self.pmos_top + 0.3)
        d.box("nwell", left, self.pmos_bottom - 0.31, right, self.top + 0.24)
        d.tap(left + 0.3, self.bottom, right - 0.3, self.bottom + self.TIE, "p")
        d.tap(left + 0.3, self.top - self.TIE, right - 0.3, self.top, "n")
        return self.bottom + self.TIE / 2, self.top - self.TIE / 2


class Column:
    """One transmission gate of a row."""

    def __init__(self, row, nmos, pmos, rails):
        self.row, self.nmos, self.pmos, self.rails = row, nmos, pmos, rails
        self.pads = {}

    def pad(self, gate, edge, direction):
        """Contact the gate beyond its Activ edge; direction -1 is below, 1 above."""
        d, size = self.row.drawing, self.row.GATE_PAD
        centre_x = gate.center().x
        centre_y = edge + direction * (self.row.GATE_GAP + size / 2)
        d.box("gatpoly", gate.left, centre_y, gate.right, gate.bottom if direction < 0 else gate.top)
        d.square("gatpoly", centre_x, centre_y, size)
        d.square("cont", centre_x, centre_y, CONT)
        d.square("metal1", centre_x, centre_y, size)
        self.pads[direction] = (centre_x, centre_y)

    def gate(self, kind, track):
        """Take the NMOS ('n') or PMOS ('p') gate to a gate track, through Metal1 and Via1."""
        direction = -1 if kind == "n" else 1
        x, y = self.pads[direction]
        target = (self.row.below if kind == "n" else self.row.above)[track]
        self.row.drawing.vwire("metal1", x, y, target, self.row.GATE_PAD)
        self.row.drawing.square("via1", x, target, VIA)
        return x, target

    def tie(self, rail, track):
        """Join a rail (0 left, 1 right) to a middle track with Via1."""
        x, y = self.rails[rail], self.row.middle[track]
        self.row.drawing.square("via1", x, y, VIA)
        return x, y

    def rise(self, rail, track, top):
        """Take a rail up on Metal3 from a middle track slot to height top."""
        d = self.row.drawing
        x, y = self.tie(rail, track)
        d.square("metal2", x, y, VIA_PAD)
        d.square("via2", x, y, VIA)
        d.vwire("metal3", x, y, top)
        return x
