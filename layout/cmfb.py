# Switched-capacitor CMFB layout

from common import Drawing, GateRow, circuit, snap

CAP_GAP = 2.0           # MIM to MIM, beyond both Metal5 plates and their spacing
CENTRE_GAP = 4.0        # between the two sense caps, where their top plates join
PLATE = 0.6             # Metal5 plate beyond the MIM
STRAP = 1.64            # TopMetal1 strap width
ISLAND = 2.4            # Metal5 island under a strap end


def draw(layout):
    devices = circuit("cmfb")
    d = Drawing(layout, "cmfb")
    sense, refresh = devices["xcmp"], devices["xcrp"]

    # Switch row, four gates a side: phi1 and phi2 on the NMOS, phi1b and phi2b on the PMOS
    row = GateRow(d, 0.0, devices["xn1a"].w, devices["xp1a"].w, middle=5, below=2, above=2)
    track = {"vcmo": 0, "vbp": 1, "a": 2, "b": 3, "rise": 4}
    gate_track = {"1": 0, "2": 1}

    # Cap row above the switches, sense caps on the axis and refresh caps outside
    cap_bottom = snap(row.top + 1.0 + ISLAND + 2 * PLATE + 1.0)
    sense_near = CENTRE_GAP / 2
    sense_far = sense_near + sense.w
    refresh_near = sense_far + CAP_GAP
    refresh_far = refresh_near + refresh.w
    edge = refresh_far + PLATE + 0.5

    # Risers: the switch, the rail that rises and where it lands under the caps
    landing = {
        "1a": sense_near + 2.0,
        "1b": sense_far - 2.0,
        "2b": refresh_near + 3.0,
        "2a": refresh_far - 3.0,
    }
    spaces = [b - a for a, b in zip(sorted(landing.values()), sorted(landing.values())[1:])]
    if min(spaces) < 2.5:
        raise ValueError("the CMFB caps are too small to land four switches under them")
    rails = {"1a": "inner", "1b": "inner", "2b": "outer", "2a": "outer"}
    riser_top = row.top + 1.0

    for side, sign in (("p", -1), ("n", 1)):
        mirror = sign > 0
        left_offset, right_offset = row.offsets(devices["xn1a"], mirror)
        inner_rail = 0 if mirror else 1

        def rail(role):
            return inner_rail if role == "inner" else 1 - inner_rail

        # Place each switch with its rising rail under its landing
        columns = {}
        for switch, letters in (("2a", "ac"), ("2b", "bd"), ("1b", "bd"), ("1a", "ac")):
            letter = letters[0] if side == "p" else letters[1]
            nmos, pmos = devices[f"xn{switch[0]}{letter}"], devices[f"xp{switch[0]}{letter}"]
            offset = (left_offset, right_offset)[rail(rails[switch])]
            columns[switch] = row.add(snap(sign * landing[switch] - offset), nmos, pmos, mirror)

        # Gates to their clock tracks
        for switch, column in columns.items():
            column.gate("n", gate_track[switch[0]])
            column.gate("p", gate_track[switch[0]])

        # Shared rails on the buses, local rails on their own tracks
        columns["2a"].tie(rail("inner"), track["vcmo"])
        columns["2b"].tie(rail("inner"), track["vbp"])
        a_left = columns["2a"].tie(rail("outer"), track["a"])
        a_right = columns["1a"].tie(rail("outer"), track["a"])
        d.hwire("metal2", row.middle[track["a"]], a_left[0], a_right[0])
        b_left = columns["2b"].tie(rail("outer"), track["b"])
        b_right = columns["1b"].tie(rail("outer"), track["b"])
        d.hwire("metal2", row.middle[track["b"]], b_left[0], b_right[0])

        # Rise to the caps
        risers = {switch: columns[switch].rise(rail(rails[switch]), track["rise"], riser_top) for switch in columns}

        # Sense and refresh caps, mirrored on the right
        def cap_x(near, width):
            return sign * near if sign > 0 else -(near + width)

        d.place("cmim", cap_x(sense_near, sense.w), cap_bottom, mirror, w=sense.values["w"], l=sense.values["l"])
        d.place("cmim", cap_x(refresh_near, refresh.w), cap_bottom, mirror, w=refresh.values["w"], l=refresh.values["l"])
        bottom_plate(d, risers["1a"], riser_top, cap_bottom)
        top_plate(d, risers["1b"], riser_top, cap_bottom)
        bottom_plate(d, risers["2a"], riser_top, cap_bottom)
        top_plate(d, risers["2b"], riser_top, cap_bottom)
        d.label("metal3", "out" + side, risers["1a"], riser_top - 0.5)

    # Join the sense caps' top plates across the axis
    middle = cap_bottom + sense.l / 2
    d.box("topmetal1", -(sense_near + 1.0), middle - STRAP / 2, sense_near + 1.0, middle + STRAP / 2)
    d.label("topmetal1", "vcmfb", 0.0, middle)

    # Buses across the row
    left, right = -edge, edge
    first = min(column.rails[0] for column in row.columns)
    last = max(column.rails[1] for column in row.columns)
    for name in ("vcmo", "vbp"):
        y = row.middle[track[name]]
        d.hwire("metal2", y, first, last)
        d.label("metal2", name, 0.0, y)
    for phase, index in gate_track.items():
        d.hwire("metal2", row.below[index], left + 0.5, right - 0.5)
        d.hwire("metal2", row.above[index], left + 0.5, right - 0.5)
        d.label("metal2", f"phi{phase}", left + 0.6, row.below[index])
        d.label("metal2", f"phi{phase}b", left + 0.6, row.above[index])

    # Ties and wells
    vss_y, vdd_y = row.finish(left, right)
    d.label("metal1", "vss", 0.0, vss_y)
    d.label("metal1", "vdd", 0.0, vdd_y)
    return d.cell


def bottom_plate(d, x, riser_top, cap_bottom):
    """A Metal5 tab down from the bottom plate, stacked onto the riser."""
    tab_bottom = cap_bottom - PLATE - 1.0
    d.box("metal5", x - 0.5, tab_bottom, x + 0.5, cap_bottom - PLATE + 0.1)
    d.vwire("metal3", x, riser_top, tab_bottom + 0.4)
    d.via(x, tab_bottom + 0.4, "metal3", "metal5")


def top_plate(d, x, riser_top, cap_bottom):
    """A TopMetal1 strap down from the top plate to a Metal5 island, stacked onto the riser."""
    island_top = cap_bottom - 2 * PLATE
    island_bottom = island_top - ISLAND
    d.box("topmetal1", x - STRAP / 2, island_bottom, x + STRAP / 2, cap_bottom + 1.0)
    d.box("metal5", x - STRAP / 2 + 0.05, island_bottom, x + STRAP / 2 - 0.05, island_top)
    d.box("topvia1", x - 0.21, island_top - 0.73, x + 0.21, island_top - 0.31)
    d.vwire("metal3", x, riser_top, island_bottom + 0.5)
    d.via(x, island_bottom + 0.5, "metal3", "metal5")
