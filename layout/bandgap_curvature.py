import sys

from primitives import (STRIP, contacts, label, li_met1, merge, mim_cap, mos_row, mos_width, rect, resistor,
                        resistor_implants, tap, via1_pad, via2_pad, via3_pad, write_gds)

# PLACEMENT
# Four device rows, from the top: the mirror, the cascodes, the amplifier's load with the cascode bias, and the
# amplifier's pair with its tail and the bias sink. In the mirror and cascode rows every letter is one unit on its
# own island: C an MC unit, K an MK unit, P the MP or MKP unit in the middle, D a dummy with every terminal on VDD.
MIRROR_ROW = "DCCPCCD"
CASCODE_ROW = "DKKPKKD"

# name prefix, kind, W, L and gate net of each letter
MIRROR_UNITS = {
    "C": ("XMC", "pfet_lvt", 16.0, 8.0, "GO"),
    "P": ("XMP", "pfet_lvt", 16.0, 8.0, "GO"),
    "D": ("XMDC", "pfet_lvt", 16.0, 8.0, "VDD"),
}
CASCODE_UNITS = {
    "K": ("XMK", "pfet_lvt", 8.0, 1.0, "KG"),
    "P": ("XMKP", "pfet_lvt", 8.0, 1.0, "KG"),
    "D": ("XMDK", "pfet_lvt", 8.0, 1.0, "VDD"),
}
MIRROR_STRIPS = {"C": "MCD", "P": "MPD", "D": "VDD"}
CASCODE_STRIPS = {"K": ("MCD", "VE3"), "P": ("MPD", "Z"), "D": ("VDD", "VDD")}

# Islands of the two lower rows, left to right. M3 and M4 share their source strip, and M1 and M2 their tail strip,
# so each pair sits side by side.
LOAD_ROW = [
    {"names": ["XM3", "XM4"], "kind": "pfet_lvt", "w": 4.0, "l": 4.0, "strips": ["DA", "VDD", "GO"],
     "gates": ["DA", "DA"]},
    {"names": ["XMKD"], "kind": "pfet_lvt", "w": 0.6, "l": 8.0, "strips": ["VDD", "KG"], "gates": ["KG"]},
    {"names": ["XMPU"], "kind": "pfet", "w": 1.0, "l": 0.5, "strips": ["VDD", "GO"], "gates": ["EN"]},
]
PAIR_ROW = [
    {"names": ["XMKB"], "kind": "nfet", "w": 2.0, "l": 4.0, "strips": ["KG", "VSS"], "gates": ["NBIAS"]},
    {"names": ["XMT"], "kind": "nfet", "w": 4.0, "l": 4.0, "strips": ["VSS", "TAIL"], "gates": ["NBIAS"]},
    {"names": ["XM1", "XM2"], "kind": "nfet", "w": 4.0, "l": 4.0, "strips": ["DA", "TAIL", "GO"],
     "gates": ["Z", "VB"]},
]

# Buses of every row, nearest the island first: above it for the strips, below it for the gates.
BUSES = {
    "mirror": (["VDD", "MCD", "MPD"], ["GO", "VDD"]),
    "cascode": (["VE3", "Z", "MCD", "MPD", "VDD"], ["KG", "VDD"]),
    "load": (["DA", "GO", "KG", "VDD"], ["DA", "KG", "EN", "ENB"]),
    "pair": (["TAIL", "DA", "GO", "KG", "VSS"], ["NBIAS", "VB", "Z"]),
}

# Nets that change rows climb met3 columns right of the rows, in this order from the left. Z's is last, so that
# it reaches RZ with nothing beyond.
COLUMNS = ["MCD", "MPD", "GO", "KG", "DA", "Z"]

# One resistor row, left to right: a dummy, RL's segments from its ZLAG end, RZ's segments from Z, and a dummy.
# RZ runs from Z at the top of its first segment, and RL from the same head leftwards, so that ZLAG ends at the
# bottom. CL stands right of the row, clear of RZ.
RZ_SEGMENTS = 16
RL_SEGMENTS = 5

# GEOMETRY (um)
UNIT_GAP = 0.6                  # between islands of one row
LVT_GAP = 1.5                   # from the low-threshold islands to MPU, for lvtn.3b
BUS_HEIGHT = 0.5
BUS_PITCH = 0.9
STRIP_BUS_START = 1.0           # from the island top to the first strip bus
GATE_BUS_START = 1.3            # from the island bottom to the top of the first gate bus
ROW_GAP = 1.0
NTAP = (-2.1, -1.5)             # well tap strip under every PMOS row, below the gate contacts
TAP_W = 0.8
SPINE_X = (-3.0, -2.0)          # VDD and VSS met1 spines left of the rows
COLUMN_START = 2.5              # from the widest row to the first column
COLUMN_PITCH = 1.5
RZ_W = 0.69
RZ_L = 79.0                     # the sixteen heads add about one segment length, so RZ keeps the single 1280 um resistor's value
RZ_SLOT = 2.0
RZ_HEAD_Y = RZ_L / 2 + 1.0      # centre of a head's contacts, from the segment centre
RZ_GAP = 3.0                    # from the Z column to the first dummy
RZ_RAIL_GAP = 3.0               # from the rail to the bottom heads' contacts
CL_SIDE = 47.0
CL_GAP = 4.0                    # from the right dummy to the bottom plate, with ZLAG's stack 1.6 clear of it for capm.2b_a
ZLAG_STACK = 2.0                # from the right dummy to ZLAG's via stack
CL_OVER_VB = 1.0                # from VB's bus to the bottom plate, so that VB's via2 keeps clear of capm (capm.8)


def island_units(row, letters, units, strips):
    """The one-gate islands of the mirror or cascode row, left to right, mirrored about the middle."""
    width = mos_width(2, units[letters[0]][3])
    islands = []
    count = {}
    for index, letter in enumerate(letters):
        prefix, kind, w, l, gate = units[letter]
        count[letter] = count.get(letter, 0) + 1
        name = prefix if letters.count(letter) == 1 else f"{prefix}{count[letter]}"
        if row == "mirror":
            nets = ["VDD", strips[letter]]
        else:
            nets = list(strips[letter])
        if index >= len(letters) // 2:
            nets.reverse()
        islands.append({"names": [name], "letter": letter, "kind": kind, "w": w, "l": l, "strips": nets,
                        "gates": [gate], "x0": index * (width + UNIT_GAP)})
    return islands


def packed_units(islands):
    """The listed islands left to right, MPU kept clear of the low-threshold ones."""
    placed, x = [], 0.0
    for island in islands:
        if island["kind"] == "pfet" and placed:
            x += LVT_GAP - UNIT_GAP
        placed.append({**island, "x0": x})
        x += mos_width(len(island["strips"]), island["l"]) + UNIT_GAP
    return placed


def row_width(islands):
    return max(island["x0"] + mos_width(len(island["strips"]), island["l"]) for island in islands)


def curvature_rows():
    """The four device rows, each with its islands and island bottom y, the cascodes centred under the mirror."""
    rows = {
        "mirror": island_units("mirror", MIRROR_ROW, MIRROR_UNITS, MIRROR_STRIPS),
        "cascode": island_units("cascode", CASCODE_ROW, CASCODE_UNITS, CASCODE_STRIPS),
        "load": packed_units(LOAD_ROW),
        "pair": packed_units(PAIR_ROW),
    }
    shift = (row_width(rows["mirror"]) - row_width(rows["cascode"])) / 2
    for island in rows["cascode"]:
        island["x0"] += shift

    # Rows stack from the bottom, each clear of the bands of the row below.
    placed, y = {}, TAP_W + 0.5
    for name in ("pair", "load", "cascode", "mirror"):
        strip_buses, gate_buses = BUSES[name]
        y += GATE_BUS_START + len(gate_buses) * BUS_PITCH - (BUS_PITCH - BUS_HEIGHT)
        height = max(island["w"] for island in rows[name])
        placed[name] = {"islands": rows[name], "y": y, "height": height}
        y += height + STRIP_BUS_START + len(strip_buses) * BUS_PITCH - (BUS_PITCH - BUS_HEIGHT) + ROW_GAP
    return placed


def column_positions(rows):
    right = max(row_width(row["islands"]) for row in rows.values())
    return {net: right + COLUMN_START + index * COLUMN_PITCH for index, net in enumerate(COLUMNS)}


def resistor_placement(rows):
    """The resistor row's units left to right, with their centres in um."""
    x0 = column_positions(rows)["Z"] + RZ_GAP
    y = TAP_W + RZ_RAIL_GAP + RZ_HEAD_Y
    names = (["XRDUM1"] + [f"XRL{index}" for index in range(RL_SEGMENTS, 0, -1)]
             + [f"XRZ{index:02d}" for index in range(1, RZ_SEGMENTS + 1)] + ["XRDUM2"])
    return [{"device": name, "dummy": name.startswith("XRDUM"), "x": x0 + index * RZ_SLOT, "y": y}
            for index, name in enumerate(names)]


def cl_placement(rows):
    """CL's top plate as x0, y0, x1, y1 right of the resistor row, just above VB's bus."""
    x0 = resistor_placement(rows)[-1]["x"] + CL_GAP + 0.14
    y0 = bus_box(rows["pair"], "pair", "VB", False)[1] + CL_OVER_VB + 0.14
    return (x0, y0, x0 + CL_SIDE, y0 + CL_SIDE)


def curvature_placement():
    """Every gate with its device name, its letter in the mirror and cascode rows, its row and centre in um, the
    resistor row and CL."""
    rows = curvature_rows()
    gates = []
    for name, row in rows.items():
        for island in row["islands"]:
            x = island["x0"] + STRIP
            for device in island["names"]:
                gates.append({"device": device, "letter": island.get("letter"), "row": name,
                              "dummy": device.startswith("XMD"), "x": x + island["l"] / 2,
                              "y": row["y"] + island["w"] / 2})
                x += island["l"] + STRIP
    return {"gates": gates, "resistors": resistor_placement(rows), "cl": {"device": "XCL", "plate": cl_placement(rows)}}


# DRAWING
def bus_box(row, band, net, strip_side):
    strip_buses, gate_buses = BUSES[band]
    if strip_side:
        bottom = row["y"] + row["height"] + STRIP_BUS_START + strip_buses.index(net) * BUS_PITCH
        return bottom, bottom + BUS_HEIGHT
    top = row["y"] - GATE_BUS_START - gate_buses.index(net) * BUS_PITCH
    return top - BUS_HEIGHT, top


def well_tap(cell, layer, x0, x1, y0, y1, metal_x1):
    """An ntap strip in li1, with met1 only over its left end, so that gate stubs can cross it."""
    rect(cell, layer["tap"], x0, y0, x1, y1)
    rect(cell, layer["nsdm"], x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    contacts(cell, layer["licon"], (x0, y0, x1, y1), 0.17, 0.17, 0.12, 0.12)
    rect(cell, layer["li1"], x0, y0, x1, y1)
    li_met1(cell, layer, (x0, y0, metal_x1, y1))


def series_hops(cell, layer, xs, y, side):
    """met1 hops between the heads of a series chain of units centred at xs, first at the given end (+1 top)."""
    half = RZ_W / 2 - 0.05
    for index, (first, second) in enumerate(zip(xs, xs[1:])):
        head_y = y + side * (-1) ** index * RZ_HEAD_Y
        rect(cell, layer["met1"], min(first, second) - half, head_y - 0.5, max(first, second) + half, head_y + 0.5)


def draw(layout, layer):
    top = layout.create_cell("bandgap_curvature")
    rows = curvature_rows()
    right = max(row_width(row["islands"]) for row in rows.values())
    column_x = column_positions(rows)
    segments = resistor_placement(rows)
    reach = {}                  # (band, net, strip side) -> x of every via on the bus
    spine_x = sum(SPINE_X) / 2

    # DEVICE ROWS
    for name, row in rows.items():
        y = row["y"]
        islands = row["islands"]
        for island in islands:
            drawn = mos_row(top, layer, island["x0"], y, island["w"], island["l"], island["strips"], island["kind"])

            # Strips rise on met1 to their bus, gates drop on met1 to theirs.
            for strip in drawn["strips"]:
                x0, _, x1, _ = strip["li"]
                contacts(top, layer["mcon"], strip["li"], 0.17, 0.19, 0.1, 0.1)
                bottom, bus_top = bus_box(row, name, strip["net"], True)
                rect(top, layer["met1"], x0, strip["li"][1], x1, bus_top)
                contacts(top, layer["via"], (x0, bottom, x1, bus_top), 0.15, 0.17, 0.11, 0.175)
                reach.setdefault((name, strip["net"], True), []).append((x0 + x1) / 2)
            for gate, net in zip(drawn["gates"], island["gates"]):
                x0, pad_y0, x1, pad_y1 = gate["pad"]
                contacts(top, layer["mcon"], (x0, pad_y0, x1, pad_y1), 0.17, 0.19, 0.08, 0.08)
                bottom, bus_top = bus_box(row, name, net, False)
                rect(top, layer["met1"], x0, bottom, x1, pad_y1 + 0.03)
                contacts(top, layer["via"], (x0, bottom, x1, bus_top), 0.15, 0.17, 0.09, 0.175)
                reach.setdefault((name, net, False), []).append(gate["x"])

        # IMPLANTS
        # One implant over each row, so that the gaps between islands leave no narrow slots.
        x0 = min(island["x0"] for island in islands)
        lvt = [island for island in islands if island["kind"].endswith("_lvt")]
        x1 = row_width(islands)
        implant = "psdm" if islands[0]["kind"].startswith("pfet") else "nsdm"
        rect(top, layer[implant], x0 - 0.125, y - 0.125, x1 + 0.125, y + row["height"] + 0.125)
        if lvt:
            lvt_x1 = max(island["x0"] + mos_width(len(island["strips"]), island["l"]) for island in lvt)
            lvt_y1 = y + max(island["w"] for island in lvt)
            rect(top, layer["lvtn"], x0 - 0.18, y - 0.18, lvt_x1 + 0.18, lvt_y1 + 0.18)
        if implant == "psdm":
            well_tap(top, layer, SPINE_X[0], x1, y + NTAP[0], y + NTAP[1], SPINE_X[1])

    # NWELL
    # One well over the three PMOS rows and their taps, with a full-metal tap above the mirror row's buses.
    mirror = rows["mirror"]
    top_tap_y0 = bus_box(mirror, "mirror", BUSES["mirror"][0][-1], True)[1] + 1.0
    mirror_x1 = row_width(mirror["islands"])
    tap(top, layer, (SPINE_X[0], top_tap_y0, mirror_x1, top_tap_y0 + TAP_W), "ntap")
    well_y0 = rows["load"]["y"] + NTAP[0] - 0.5
    rect(top, layer["nwell"], SPINE_X[0] - 0.5, well_y0, right + 0.5, top_tap_y0 + TAP_W + 0.5)

    # SUBSTRATE RAIL
    # A ptap rail under the pair row, the resistor row and CL is the cell's only substrate contact and its VSS port.
    rz_slots = [segment["x"] for segment in segments]
    rail = (SPINE_X[0], 0.0, cl_placement(rows)[2] + 0.14, TAP_W)
    tap(top, layer, rail, "ptap")
    label(top, layer["met1_label"], "VSS", spine_x, TAP_W / 2)

    # SPINES
    # VDD's spine joins the well taps and every VDD bus, VSS's the rail and the pair row's VSS bus.
    vdd_y0 = rows["load"]["y"] + NTAP[0]
    rect(top, layer["met1"], SPINE_X[0], vdd_y0, SPINE_X[1], top_tap_y0 + TAP_W)
    label(top, layer["met1_label"], "VDD", spine_x, top_tap_y0 + TAP_W / 2)
    vss_y1 = bus_box(rows["pair"], "pair", "VSS", True)[1]
    rect(top, layer["met1"], SPINE_X[0], 0.0, SPINE_X[1], vss_y1)
    for (band, net, strip_side) in list(reach):
        if net in ("VDD", "VSS"):
            bottom, bus_top = bus_box(rows[band], band, net, strip_side)
            contacts(top, layer["via"], (SPINE_X[0], bottom, SPINE_X[1], bus_top), 0.15, 0.17, 0.1, 0.175)
            reach[band, net, strip_side].append(SPINE_X[0] + 0.3)

    # VB's bus runs on under the columns and the resistor row, and climbs to CL's bottom plate below its edge.
    plate_box = cl_placement(rows)
    vb_via_x = plate_box[0] + 0.86
    vb_y = sum(bus_box(rows["pair"], "pair", "VB", False)) / 2
    via2_pad(top, layer, vb_via_x, vb_y)
    rect(top, layer["met3"], vb_via_x - 0.4, vb_y, vb_via_x + 0.4, plate_box[1])
    reach[("pair", "VB", False)].append(vb_via_x)

    # BUSES AND COLUMNS
    spans = {}
    for (band, net, strip_side), xs in reach.items():
        bottom, bus_top = bus_box(rows[band], band, net, strip_side)
        if net in column_x:
            xs = xs + [column_x[net]]
            via2_pad(top, layer, column_x[net], (bottom + bus_top) / 2)
            spans.setdefault(net, []).append((bottom + bus_top) / 2)
        rect(top, layer["met2"], min(xs) - 0.3, bottom, max(xs) + 0.3, bus_top)
        if net in ("VE3", "VB", "NBIAS", "EN"):
            label(top, layer["met2_label"], net, min(xs), (bottom + bus_top) / 2)

    # ENB has no device in the cell. Its pin is a short bus beside EN's, for the level above.
    bottom, bus_top = bus_box(rows["load"], "load", "ENB", False)
    rect(top, layer["met2"], 0.0, bottom, 3.0, bus_top)
    label(top, layer["met2_label"], "ENB", 1.5, (bottom + bus_top) / 2)

    # RZ AND RL
    # RZ ends at the top of its last segment, which hops to the right dummy. Each dummy's heads join a met1 strap on
    # its outer side that runs down to the rail.
    rz_y = segments[0]["y"]
    for x in rz_slots:
        resistor(top, layer, x, rz_y, RZ_W, RZ_L)
    resistor_implants(top, layer, rz_slots[0], rz_slots[-1], rz_y, RZ_W, RZ_L)
    half = RZ_W / 2 - 0.05
    rz_first = RL_SEGMENTS + 1
    series_hops(top, layer, rz_slots[rz_first:], rz_y, -1)
    series_hops(top, layer, rz_slots[rz_first:0:-1], rz_y, +1)
    for x, outward in ((rz_slots[0], -1), (rz_slots[-1], +1)):
        strap_x = x + outward * 1.0
        rect(top, layer["met1"], strap_x - 0.3, TAP_W - 0.1, strap_x + 0.3, rz_y + RZ_HEAD_Y + 0.5)
        for side in (-1, +1):
            y = rz_y + side * RZ_HEAD_Y
            rect(top, layer["met1"], min(x, strap_x) - half, y - 0.5, max(x, strap_x) + half, y + 0.5)

    # Z climbs its column to the top of RZ's first segment.
    z_x, z_y = rz_slots[rz_first], rz_y + RZ_HEAD_Y
    via1_pad(top, layer, z_x, z_y, half, 0.8)
    via2_pad(top, layer, column_x["Z"], z_y)
    rect(top, layer["met2"], column_x["Z"], z_y - 0.4, z_x + half, z_y + 0.4)
    spans["Z"].append(z_y)
    for net, ys in spans.items():
        rect(top, layer["met3"], column_x[net] - 0.3, min(ys) - 0.4, column_x[net] + 0.3, max(ys) + 0.4)

    # CL
    # ZLAG, at the bottom of RL's last segment, runs on met2 under the row to a stack beside the plate and joins
    # the top plate on met4. The bottom plate is VB's.
    plate = mim_cap(top, layer, *plate_box[:2], CL_SIDE, CL_SIDE)
    lag_x, lag_y = rz_slots[1], rz_y - RZ_HEAD_Y
    stack_x = rz_slots[-1] + ZLAG_STACK
    via1_pad(top, layer, lag_x, lag_y, half, 0.8)
    rect(top, layer["met2"], lag_x, lag_y - 0.25, stack_x, lag_y + 0.25)
    via2_pad(top, layer, stack_x, lag_y)
    via3_pad(top, layer, stack_x, lag_y)
    rect(top, layer["met4"], stack_x - 0.4, lag_y - 0.4, plate["top"][0] + 1.0, lag_y + 0.4)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_curvature", sys.argv)
