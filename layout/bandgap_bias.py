import sys

from primitives import (RESISTOR_HEAD, STRIP, contacts, label, merge, mos_row, mos_width, rect, resistor,
                        resistor_implants, tap, via2_pad, write_gds)

# MULTIPLIER ARRAY
# M5 sits at the centre of a 3 x 3 block of equal units and the eight M6 units round it, so M5's centre is the
# centroid of M6. A ring of dummies gives every active unit the same neighbours. Units are named in the
# schematic's order, rows from the top.
ARRAY = [
    "DDDDD",
    "D666D",
    "D656D",
    "D666D",
    "DDDDD",
]
UNIT_NETS = {"5": ("VSS", "NG"), "6": ("SR", "PG"), "D": ("VSS", "VSS")}   # source, drain
UNIT_DEVICES = {"5": "M5", "6": "M6", "D": "dummy"}

# RB
# Five equal segments in series with a dummy at each end. SR enters the first segment at its top and VSS leaves
# the last at its bottom.
RB_ROW = "DRRRRRD"
RB_SEGMENTS = 5

# OTHER DEVICES
# One island each, left to right: its devices (one a gate), kind, W, L, strip nets and gate nets. NMOS sit on the
# lower row and PMOS on the upper, and every pin rises or drops on met2 to its track in the channel between them.
NMOS_ROW = [
    ("MN1 MN2", "nfet", 4.0, 4.0, ("VSS", "NBIAS", "VSS"), ("NBIAS", "NBIAS")),
    ("MNB", "nfet", 1.0, 0.5, ("VSS", "NBIAS"), ("ENB",)),
    ("MKP", "nfet", 1.0, 0.5, ("VSS", "KICK"), ("ENB",)),
    ("MNG", "nfet", 1.0, 0.5, ("VSS", "NG"), ("ENB",)),
    ("MR2", "nfet", 4.0, 1.0, ("VSS", "RL"), ("NG",)),
    ("MR1", "nfet", 1.0, 1.0, ("RL", "KICK"), ("VBG",)),
    ("MK", "nfet", 1.0, 1.0, ("VSS", "PG"), ("KICK",)),
]
PMOS_ROW = [
    ("MPG", "pfet", 1.0, 0.5, ("VDD", "PG"), ("EN",)),
    ("M7", "pfet_lvt", 4.0, 4.0, ("VDD", "PG"), ("PG",)),
    ("M8", "pfet_lvt", 4.0, 4.0, ("VDD", "NG"), ("PG",)),
    ("M9", "pfet_lvt", 4.0, 4.0, ("VDD", "NBIAS"), ("PG",)),
    ("MSU1 MSU2", "pfet", 0.42, 20.0, ("VDD", "SU", "KICK"), ("ENB", "ENB")),
]
GATE_GROUPS = [("MNB", "MKP", "MNG"), ("M7", "M8", "M9")]   # gate pads joined on met1, one riser a group
DIODES = ("MN1", "M7")          # drain joined to the gate pads
LOCAL_NETS = ("RL", "SU")       # stay on li1 or in the island

# Horizontal met3 tracks of the channel, bottom to top.
TRACKS = ["PG", "NG", "NBIAS", "KICK", "ENB", "EN", "VBG"]
PORTS = ("NBIAS", "KICK", "ENB", "EN", "VBG")

# GEOMETRY (um)
UNIT_W = 2.0
UNIT_L = 2.0
COLUMN_PITCH = 4.4
ROW_PITCH = 5.6
BUS_Y = {"SR": 2.5, "PG": 3.4}  # met2 buses over the gap above each array row, from the row's lower edge
BUS_HEIGHT = 0.5
GATE_BUS = (-1.09, -0.66)       # met1 along a row's gate pads, from the row's lower edge
RB_W = 0.69
RB_L = 19.1                     # five segments with their heads keep the 47.6 kohm of one 100 um RB
RB_PITCH = 1.8
RB_HEAD = RB_L / 2 + 1.0        # centre of a head's contacts, from the segment's centre
RB_HEAD_HALF = 1.08             # a head's met1 either side of that centre
RB_CLEARANCE = 1.4              # from the tap row to the resistor implants
ISLAND_GAP = 1.0
PTAP_Y = -2.6
TAP_HEIGHT = 0.5
TRACK_Y = 5.5
TRACK_PITCH = 1.0
TRACK_HEIGHT = 0.5
PMOS_Y = 15.5
NTAP_GAP = 0.8                  # from the tallest PMOS island to the well tap


# PLACEMENT
def array_placement():
    """Units of the multiplier array with the centres of their gates, in um."""
    names = {"5": iter(["M5"]), "6": iter("M6" + letter for letter in "ABCDEFGH"),
             "D": iter(f"MD{number:02d}" for number in range(1, 100))}
    units = []
    for row, pattern in enumerate(ARRAY):
        for column, letter in enumerate(pattern):
            x0 = column * COLUMN_PITCH
            y0 = (len(ARRAY) - 1 - row) * ROW_PITCH
            units.append({
                "name": next(names[letter]), "device": UNIT_DEVICES[letter], "letter": letter, "row": row,
                "column": column, "x0": x0, "y0": y0,
                "x1": x0 + mos_width(2, UNIT_L), "y1": y0 + UNIT_W,
                "x": x0 + STRIP + UNIT_L / 2, "y": y0 + UNIT_W / 2,
            })
    return units


def array_box(units):
    return (min(unit["x0"] for unit in units), min(unit["y0"] for unit in units),
            max(unit["x1"] for unit in units), max(unit["y1"] for unit in units))


def frame():
    """x of the columns that join the array to RB and to the channel, of the taps beside it, and of the right
    block's left edge."""
    x0, _, x1, _ = array_box(array_placement())
    sr, pg = x0 - 1.5, x1 + 1.2
    ng = pg + 1.4
    return {"sr": sr, "pg": pg, "ng": ng, "ptap_left": sr - 1.6, "ptap_right": ng + 1.0, "rb_right": sr - 3.2,
            "right_block": ng + 3.0}


def row_placement(devices, x, y):
    placed = []
    for names, kind, width, length, nets, gates in devices:
        island = mos_width(len(nets), length)
        placed.append({"name": names.split()[0], "devices": names.split(), "kind": kind, "w": width,
                       "l": length, "nets": nets, "gate_nets": gates, "x0": x, "y0": y, "x1": x + island,
                       "y1": y + width})
        x += island + ISLAND_GAP
    return placed


def bias_placement():
    edges = frame()
    centre_y = PTAP_Y + TAP_HEIGHT + RB_CLEARANCE + RB_L / 2 + RESISTOR_HEAD
    rb = [{"name": "RD" if letter == "D" else "RB", "dummy": letter == "D",
           "x": edges["rb_right"] - (len(RB_ROW) - 1 - slot) * RB_PITCH, "y": centre_y}
          for slot, letter in enumerate(RB_ROW)]
    return {
        "array": array_placement(),
        "nmos": row_placement(NMOS_ROW, edges["right_block"], 0.0),
        "pmos": row_placement(PMOS_ROW, edges["right_block"], PMOS_Y),
        "rb": rb,
    }


def ntap_y(placement):
    return PMOS_Y + max(device["w"] for device in placement["pmos"]) + NTAP_GAP


# WIRING
def met1_on_li(cell, layer, box):
    rect(cell, layer["met1"], *box)
    contacts(cell, layer["mcon"], box, 0.17, 0.19, 0.0, 0.06)


def via1(cell, layer, x, y):
    """A via1 cut with its met2 landing, on met1 that the caller has drawn."""
    rect(cell, layer["via"], x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, layer["met2"], x - 0.16, y - 0.23, x + 0.16, y + 0.23)


def via2(cell, layer, x, y):
    """A via2 cut onto a met3 track, with its met2 landing."""
    rect(cell, layer["via2"], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, layer["met2"], x - 0.18, y - 0.3, x + 0.18, y + 0.3)


class Channel:
    """The met3 tracks between the rows, with the met2 risers that reach them."""

    def __init__(self):
        self.y = {net: TRACK_Y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        self.reach = {net: [] for net in TRACKS}
        self.risers = []

    def rise(self, cell, layer, net, x, y):
        """met2 from a via1 at y to a via2 on the net's track."""
        low, high = sorted((y, self.y[net]))
        via1(cell, layer, x, y)
        rect(cell, layer["met2"], x - 0.15, low, x + 0.15, high)
        via2(cell, layer, x, self.y[net])
        for other, other_x, other_low, other_high in self.risers:
            if other != net and abs(other_x - x) < 0.6 - 1e-9 and low < other_high + 0.6 and other_low < high + 0.6:
                raise ValueError(f"risers of {net} and {other} collide at x = {x:.2f} um")
        self.risers.append((net, x, low, high))
        self.reach[net].append(x)

    def draw(self, cell, layer):
        for net, xs in self.reach.items():
            y = self.y[net]
            rect(cell, layer["met3"], min(xs) - 0.3, y - TRACK_HEIGHT / 2, max(xs) + 0.3, y + TRACK_HEIGHT / 2)
            if net in PORTS:
                label(cell, layer["met3_label"], net, max(xs), y)


# DRAWING
def draw_array(top, layer, units, edges, channel):
    """Each row's gates share a met1 bus below it, and its sources and drains rise on met1 to the SR and PG buses
    on met2 above it. M5's drain drops to the gate bus, and its source climbs to met3 and down to the tap row."""
    active = [unit for unit in units if unit["device"] != "dummy"]
    dummies = [unit for unit in units if unit["device"] == "dummy"]
    array_y1 = array_box(units)[3]
    tap_y = PTAP_Y + TAP_HEIGHT / 2
    for unit in active:
        source, drain = UNIT_NETS[unit["letter"]]
        drawn = mos_row(top, layer, unit["x0"], unit["y0"], UNIT_W, UNIT_L, [source, drain], "nfet")
        for strip in drawn["strips"]:
            li = strip["li"]
            centre = (li[0] + li[2]) / 2
            met1_on_li(top, layer, li)
            if strip["net"] == "NG":
                rect(top, layer["met1"], li[0], unit["y0"] + GATE_BUS[0], li[2], li[3])
            elif strip["net"] == "VSS":
                for y in (unit["y"], tap_y):
                    via1(top, layer, centre, y)
                    via2_pad(top, layer, centre, y)
                rect(top, layer["met3"], centre - 0.3, tap_y, centre + 0.3, unit["y"])
            else:
                bus = unit["y0"] + BUS_Y[strip["net"]]
                rect(top, layer["met1"], li[0], li[1], li[2], bus + BUS_HEIGHT)
                via1(top, layer, centre, bus + BUS_HEIGHT / 2)
        pad = drawn["gates"][0]["pad"]
        met1_on_li(top, layer, (pad[0] - 0.02, unit["y0"] + GATE_BUS[0], pad[2] + 0.02, unit["y0"] + GATE_BUS[1]))

    # DUMMIES
    # li1 alone: the gate joins the left strip below the island, and both strips reach VSS by the nearest way,
    # down to the tap row, up to a strap over the top row, or out to a tap column.
    rows = len(ARRAY) - 1
    strap = (array_y1 + 0.4, array_y1 + 0.8)
    for unit in dummies:
        drawn = mos_row(top, layer, unit["x0"], unit["y0"], UNIT_W, UNIT_L, ["VSS", "VSS"], "nfet")
        left, right = (strip["li"] for strip in drawn["strips"])
        pad = drawn["gates"][0]["pad"]
        rect(top, layer["li1"], left[0], pad[1], left[2], left[3])
        rect(top, layer["li1"], left[0], pad[1], pad[2], pad[3])
        for li in (left, right):
            if unit["row"] == rows:
                rect(top, layer["li1"], li[0], tap_y, li[2], li[3])
            elif unit["row"] == 0:
                rect(top, layer["li1"], li[0], li[1], li[2], strap[1])
        if 0 < unit["row"] < rows:
            x0, x1 = (edges["ptap_left"], right[2]) if unit["column"] == 0 else (left[0], edges["ptap_right"])
            rect(top, layer["li1"], x0, unit["y"] - 0.2, x1, unit["y"] + 0.2)
    rect(top, layer["li1"], edges["ptap_left"] - 0.25, strap[0], edges["ptap_right"] + 0.25, strap[1])

    # BUSES
    active_x0, _, active_x1, _ = array_box(active)
    last_source = active_x1 - mos_width(2, UNIT_L) + STRIP
    first_drain = active_x0 + STRIP + UNIT_L
    rows_y = sorted({unit["y0"] for unit in active})
    for y0 in rows_y:
        sr, pg = y0 + BUS_Y["SR"], y0 + BUS_Y["PG"]
        rect(top, layer["met1"], active_x0 + STRIP, y0 + GATE_BUS[0], edges["ng"] + 0.2, y0 + GATE_BUS[1])
        rect(top, layer["met2"], edges["sr"] - 0.4, sr, last_source, sr + BUS_HEIGHT)
        rect(top, layer["met2"], first_drain, pg, edges["pg"] + 0.4, pg + BUS_HEIGHT)
        via2_pad(top, layer, edges["sr"], sr + BUS_HEIGHT / 2)
        via2_pad(top, layer, edges["pg"], pg + BUS_HEIGHT / 2)

    # COLUMNS
    # SR climbs on met3 to RB, PG on met3 to its track, and NG on met1 to its track.
    pg_ends = [rows_y[0] + BUS_Y["PG"] + BUS_HEIGHT / 2, rows_y[-1] + BUS_Y["PG"] + BUS_HEIGHT / 2, channel.y["PG"]]
    rect(top, layer["met3"], edges["pg"] - 0.3, min(pg_ends), edges["pg"] + 0.3, max(pg_ends))
    channel.reach["PG"].append(edges["pg"])
    ng_ends = [rows_y[0] + GATE_BUS[0], rows_y[-1] + GATE_BUS[1], channel.y["NG"] - 0.3, channel.y["NG"] + 0.3]
    rect(top, layer["met1"], edges["ng"] - 0.2, min(ng_ends), edges["ng"] + 0.2, max(ng_ends))
    via1(top, layer, edges["ng"], channel.y["NG"])
    via2(top, layer, edges["ng"], channel.y["NG"])
    channel.reach["NG"].append(edges["ng"])
    return rows_y[0] + BUS_Y["SR"] + BUS_HEIGHT / 2, strap[1]


def draw_rb(top, layer, units, edges, sr_low):
    segments = [unit for unit in units if not unit["dummy"]]
    for unit in units:
        resistor(top, layer, unit["x"], unit["y"], RB_W, RB_L)
    resistor_implants(top, layer, units[0]["x"], units[-1]["x"], units[0]["y"], RB_W, RB_L)

    # SERIES HOPS
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        y = first["y"] + (-RB_HEAD if index % 2 == 0 else RB_HEAD)
        rect(top, layer["met1"], first["x"] - 0.295, y - RB_HEAD_HALF, second["x"] + 0.295, y + RB_HEAD_HALF)

    # ENDS
    # The last segment drops to the tap row, and the first joins the array's SR column over the others on met2.
    last = segments[-1]
    rect(top, layer["met1"], last["x"] - 0.295, PTAP_Y + 0.1, last["x"] + 0.295, last["y"] - RB_HEAD)
    first = segments[0]
    head = first["y"] + RB_HEAD
    via1(top, layer, first["x"], head)
    rect(top, layer["met2"], first["x"] - 0.16, head - 0.3, edges["sr"] + 0.4, head + 0.3)
    via2_pad(top, layer, edges["sr"], head)
    rect(top, layer["met3"], edges["sr"] - 0.3, sr_low, edges["sr"] + 0.3, head)

    # DUMMIES
    # Both heads join a met1 sheet on the dummy's outer side, which runs down to the tap row.
    for unit in (units[0], units[-1]):
        outer = unit["x"] + (-0.9 if unit is units[0] else 0.9)
        rect(top, layer["met1"], min(outer, unit["x"]), PTAP_Y + 0.1, max(outer, unit["x"]),
             unit["y"] + RB_HEAD + RB_HEAD_HALF)


def draw_row(top, layer, row, rail, rail_y, channel):
    """NMOS or PMOS islands with their rails on li1, pins on met2 risers and the gates of a group on one bus."""
    for device in row:
        drawn = mos_row(top, layer, device["x0"], device["y0"], device["w"], device["l"], list(device["nets"]),
                        device["kind"])
        device["drawn"] = drawn
        for strip in drawn["strips"]:
            li = strip["li"]
            if strip["net"] == rail:
                rect(top, layer["li1"], li[0], min(rail_y, li[1]), li[2], max(rail_y, li[3]))
                continue
            if strip["net"] in LOCAL_NETS:
                continue
            met1_on_li(top, layer, li)
            if device["name"] in DIODES:
                rect(top, layer["met1"], li[0], device["y0"] + GATE_BUS[0], li[2], li[3])
            start = li[3] - 0.3 if rail == "VSS" else li[1] + 0.3
            if device["w"] < 1:
                # Too narrow to enclose a via1, so the strip's met1 reaches out towards the channel.
                start = li[1] - 0.3
                rect(top, layer["met1"], li[0], start - 0.2, li[2], li[3])
            channel.rise(top, layer, strip["net"], (li[0] + li[2]) / 2, start)
        for gate in drawn["gates"]:
            pad = gate["pad"]
            met1_on_li(top, layer, (pad[0] - 0.02, device["y0"] + GATE_BUS[0], pad[2] + 0.02,
                                    device["y0"] + GATE_BUS[1]))

    # GATES
    by_name = {device["name"]: device for device in row}
    leaders = {group[0]: group for group in GATE_GROUPS if group[0] in by_name}
    followers = {name for group in leaders.values() for name in group[1:]}
    for device in row:
        if device["name"] in followers:
            continue
        members = leaders.get(device["name"], (device["name"],))
        pads = [gate["pad"] for member in members for gate in by_name[member]["drawn"]["gates"]]
        bus = (device["y0"] + GATE_BUS[0], device["y0"] + GATE_BUS[1])
        rect(top, layer["met1"], pads[0][0] - 0.02, bus[0], pads[-1][2] + 0.02, bus[1])
        if device["name"] in DIODES:
            continue
        if len(members) > 1 and rail == "VSS":
            # The group's riser stands in the gap to its left, clear of the drains' risers.
            x = device["x0"] - ISLAND_GAP / 2
            rect(top, layer["met1"], x - 0.2, bus[0], pads[0][0], bus[1])
        else:
            x = (pads[0][0] + pads[0][2]) / 2
        channel.rise(top, layer, device["gate_nets"][0], x, (bus[0] + bus[1]) / 2)
    return by_name


def draw(layout, layer):
    top = layout.create_cell("bandgap_bias")
    placement = bias_placement()
    edges = frame()
    channel = Channel()
    units = placement["array"]
    well_tap_y = ntap_y(placement)
    left = placement["rb"][0]["x"] - 2.0
    right = max(device["x1"] for device in placement["nmos"] + placement["pmos"]) + 1.0

    # MULTIPLIER AND RB
    sr_low, columns_top = draw_array(top, layer, units, edges, channel)
    draw_rb(top, layer, placement["rb"], edges, sr_low)

    # RIGHT BLOCK
    nmos = draw_row(top, layer, placement["nmos"], "VSS", PTAP_Y + TAP_HEIGHT / 2, channel)
    draw_row(top, layer, placement["pmos"], "VDD", well_tap_y + TAP_HEIGHT / 2, channel)
    low, high = nmos["MR2"]["drawn"]["strips"][1]["li"], nmos["MR1"]["drawn"]["strips"][0]["li"]
    rect(top, layer["li1"], low[0], high[1], high[2], high[3])
    channel.draw(top, layer)

    # TAPS AND WELL
    # The tap row and two li1 tap columns beside the array hold the substrate and the array's dummies. The columns
    # carry no met1, because the NG column and the RB dummies' sheets pass beside them.
    tap(top, layer, (left, PTAP_Y, right, PTAP_Y + TAP_HEIGHT), "ptap")
    for x in (edges["ptap_left"], edges["ptap_right"]):
        box = (x - 0.25, PTAP_Y + 0.1, x + 0.25, columns_top)
        rect(top, layer["tap"], *box)
        rect(top, layer["psdm"], box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        rect(top, layer["li1"], *box)
        contacts(top, layer["licon"], (box[0], PTAP_Y + TAP_HEIGHT + 0.2, box[2], box[3]), 0.17, 0.17, 0.12, 0.12)
    well_x0 = placement["pmos"][0]["x0"] - 1.0
    tap(top, layer, (well_x0, well_tap_y, right, well_tap_y + TAP_HEIGHT), "ntap")
    rect(top, layer["nwell"], well_x0 - 0.18, PMOS_Y - 0.4, right + 0.18, well_tap_y + TAP_HEIGHT + 0.18)
    lvt = [device for device in placement["pmos"] if device["kind"] == "pfet_lvt"]
    rect(top, layer["lvtn"], lvt[0]["x0"] - 0.18, PMOS_Y - 0.18, lvt[-1]["x1"] + 0.18, lvt[0]["y1"] + 0.18)
    label(top, layer["met1_label"], "VSS", left + 0.5, PTAP_Y + TAP_HEIGHT / 2)
    label(top, layer["met1_label"], "VDD", right - 0.5, well_tap_y + TAP_HEIGHT / 2)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_bias", sys.argv)
