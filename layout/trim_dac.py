# Trim DAC layout

from common import PITCH, VIA, Drawing, GateRow, circuit, snap

# Unit sources of xsrc0 to xsrc5 on an 8 x 8 grid, row 0 at the bottom. Each bit's
# units are point-symmetric about the grid centre. xsrc0 has one unit, so its
# mirror image is the spare dummy (d).
PATTERN = [
    "54545454",
    "35253515",
    "54545454",
    "05353525",
    "5253535d",
    "45454545",
    "51535253",
    "45454545",
]
SIDE = len(PATTERN)

PAIR_GAP = 0.6          # Activ to Activ between finger pairs
BAND = 0.25             # gate contact centre above the Activ
TIE = 0.34
TIE_GAP = 0.55          # top of a row's n+ tie below its Activ
GATE_PAIR_PITCH = 12.0  # steering pairs under the array


def units(devices):
    """Unit width and length from the schematic, once each bit's unit count matches the array."""
    first = devices["xsrc0"]
    width, length = first.w / first.ng, first.l
    counts = {}
    for bit in range(6):
        source = devices[f"xsrc{bit}"]
        if abs(source.w / source.ng - width) > 1e-6 or abs(source.l - length) > 1e-6:
            raise ValueError(f"xsrc{bit} is not made of {width:g}/{length:g} um units")
        counts[str(bit)] = source.ng
    drawn = {bit: sum(line.count(bit) for line in PATTERN) for bit in counts}
    if drawn != counts:
        raise ValueError(f"the array holds {drawn} units, the schematic asks for {counts}")
    return width, length


def draw(layout):
    devices = circuit("trim_dac")
    d = Drawing(layout, "trim_dac")
    width, length = units(devices)
    unit_w = f"{snap(2 * width, 0.001):g}u"
    pitch = snap(width + BAND + 6 * PITCH + 0.16 + 0.25 + TIE_GAP + TIE)

    # Steering gates, one pair a bit, under the array
    nmos, pmos = devices["xnp0"], devices["xpp0"]
    row = GateRow(d, 0.0, nmos.w, pmos.w, middle=3, below=2, above=2)
    array_bottom = snap(row.top + 0.6 + TIE + TIE_GAP)

    # Finger pairs sharing a source, with the dummy ring in rows and columns -1 and 8
    source = {"w": unit_w, "l": f"{length:g}u", "ng": "2"}
    step = d.outline("pmos", **source).width() + PAIR_GAP
    roles, pairs = {}, []
    for line in range(-1, SIDE + 1):
        for pair in range((SIDE + 2) // 2):
            part = d.place("pmos", pair * step, array_bottom + (line + 1) * pitch, **source)
            pairs.append((line, pair, part))
            for finger in range(2):
                column = 2 * pair + finger - 1
                inside = 0 <= line < SIDE and 0 <= column < SIDE
                roles[line, column] = PATTERN[line][column] if inside else "d"
    array_right = (SIDE + 2) // 2 * step - PAIR_GAP
    centre = array_right / 2

    # Place the steering pairs centred under the array
    gate_span = 5 * GATE_PAIR_PITCH
    first_pair = centre - gate_span / 2 - 2.0
    landings, tracks = {}, {"o1p": 0, "o1n": 1, "d": 2}
    gate_left, gate_right = None, None
    for bit in range(6):
        x = snap(first_pair + bit * GATE_PAIR_PITCH)
        to_p = row.add(x, devices[f"xnp{bit}"], devices[f"xpp{bit}"])
        right = to_p.nmos.outline().right
        to_n = row.add(snap(right + 2.0), devices[f"xnn{bit}"], devices[f"xpn{bit}"])
        gate_left = gate_left if gate_left is not None else to_p.rails[0]
        gate_right = to_n.rails[1]

        # Outputs on the buses, the bit's own rails on a local track
        to_p.tie(0, tracks["o1p"])
        to_n.tie(1, tracks["o1n"])
        start = to_p.tie(1, tracks["d"])
        end = to_n.tie(0, tracks["d"])
        d.hwire("metal2", start[1], start[0], end[0])

        # Cross the code lines: t drives the o1p gate's NMOS and the o1n gate's PMOS
        x_t, x_d, x_tb = snap(right + 0.4), snap(right + 1.0), snap(right + 1.6)
        code_line(d, [to_p.gate("n", 0), to_n.gate("p", 0)], x_t, f"t{bit}", row.middle[0])
        code_line(d, [to_p.gate("p", 1), to_n.gate("n", 1)], x_tb, f"t{bit}b", row.middle[0])
        d.square("via2", x_d, start[1], VIA)
        landings[str(bit)] = x_d

    for name in ("o1p", "o1n"):
        y = row.middle[tracks[name]]
        d.hwire("metal2", y, gate_left, gate_right)
        d.label("metal2", name, centre, y)
    landings["vbp"] = snap(landings["2"] + GATE_PAIR_PITCH / 2)

    # Wire each finger pair
    track_y = {"vbp": BAND}
    track_y.update({str(bit): snap(BAND + (bit + 1) * PITCH) for bit in range(6)})
    reach = {}
    for line, pair, part in pairs:
        bottom = part.outline().bottom
        strips, gates = part.strips(), part.gates()
        tie_top = bottom - TIE_GAP
        d.vwire("metal1", strips[1].center().x, tie_top, bottom, 0.16)
        for finger in range(2):
            column = 2 * pair + finger - 1
            role = roles[line, column]
            gate, strip = gates[finger], strips[0 if finger == 0 else 2]
            x, top = gate.center().x, bottom + width
            band = snap(top + BAND)
            d.box("gatpoly", gate.left, top, gate.right, band + 0.15)
            d.square("cont", x, band, 0.16)
            d.square("metal1", x, band, 0.3)
            if role == "d":
                # Tie a dummy's gate and drain to its source at vdd
                d.hwire("metal1", band, x, strip.center().x, 0.3)
                d.vwire("metal1", strip.center().x, tie_top, band, 0.16)
                continue
            d.square("via1", x, band, VIA)
            reach.setdefault((line, "vbp"), []).append(x)
            level = snap(top + track_y[role])
            d.vwire("metal1", strip.center().x, bottom, level, 0.26)
            d.square("via1", strip.center().x, level, VIA)
            reach.setdefault((line, role), []).append(strip.center().x)

    # Row tracks to the columns that carry each net down
    for (line, name), xs in reach.items():
        y = snap(array_bottom + (line + 1) * pitch + width + track_y[name])
        d.hwire("metal2", y, min(xs + [landings[name]]), max(xs + [landings[name]]))
        d.square("via2", landings[name], y, VIA)
    top = array_bottom + (SIDE + 1) * pitch + width + track_y["5"]
    for name, x in landings.items():
        lowest = row.middle[tracks["d"]] if name != "vbp" else row.top + 0.3
        highest = max(snap(array_bottom + (line + 1) * pitch + width + track_y[name]) for line, key in reach if key == name)
        d.vwire("metal3", x, lowest, highest)
    d.label("metal3", "vbp", landings["vbp"], row.top + 0.3)

    # Ties under every row, joined at both sides down to the gate row
    left, right = -1.2, array_right + 1.2
    vss_y, vdd_y = row.finish(min(left, gate_left - 1.0), max(right, gate_right + 1.0))
    for line in range(-1, SIDE + 1):
        bottom = array_bottom + (line + 1) * pitch
        d.box("psd", -0.18, bottom - 0.3, array_right + 0.18, bottom + width + 0.3)
        d.tap(left + 0.3, bottom - TIE_GAP - TIE, right - 0.3, bottom - TIE_GAP, "n")
        for x in (left + 0.6, right - 0.6):
            d.via(x, bottom - TIE_GAP - TIE / 2, "metal1", "metal3")
    for x in (left + 0.6, right - 0.6):
        d.via(x, vdd_y, "metal1", "metal3")
        d.vwire("metal3", x, vdd_y, array_bottom + (SIDE + 1) * pitch - TIE_GAP - TIE / 2)
    d.box("nwell", min(left, gate_left - 1.0), row.top, max(right, gate_right + 1.0), top + 0.5)
    d.label("metal1", "vss", centre, vss_y)
    d.label("metal1", "vdd", centre, vdd_y)
    return d.cell


def code_line(d, ends, x, name, y):
    """Join two gate contacts, each on its gate track, through a Metal3 line at x."""
    for end_x, end_y in ends:
        d.hwire("metal2", end_y, end_x, x)
        d.square("via2", x, end_y, VIA)
    d.vwire("metal3", x, ends[0][1], ends[1][1])
    d.label("metal3", name, x, y)
