import os
import sys

from primitives import contacts, label, merge, place, rect, resistor, resistor_implants, via1_pad, via2_pad, write_gds

PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_CELL + ".gds"

# CORE PLACEMENT
# Q3 sits at the centre of the 5 x 9 array, Q1's two units on either side of it and the sixteen Q2 units round
# them, so all three share one centroid. The outer ring is dummies, so every active unit sees the same neighbours.
PNP_ARRAY = [
    "DDDDDDDDD",
    "D2222222D",
    "DD21312DD",
    "D2222222D",
    "DDDDDDDDD",
]

PNP_GROUPS = {"1": "Q1", "2": "Q2", "3": "Q3", "D": "dummy"}

# One letter a resistor unit, rows from the top, D a dummy.
# R1 and R2 alternate unit by unit, and so do RCX and RCY. Each of those rows has its mirror image as far below
# the middle row as it is above, so both centroids of each pair fall on the array centre. R0 and R3 are symmetric
# about the centre of the middle row. Rs spreads three units through each scaling row, symmetric about its centre
# unit, and its seventh unit sits at the centre of the middle row, so Rs and Rg share a centroid.
SCALING_ROW = "D" + "G" * 7 + "S" + "G" * 15 + "S" + "G" * 15 + "S" + "G" * 7 + "D"
RESISTOR_ROWS = [
    SCALING_ROW,
    "D" + "XY" * 8 + "D",
    "D" + "12" * 12 + "D",
    "D330S033D",
    "D" + "21" * 12 + "D",
    "D" + "YX" * 8 + "D",
    SCALING_ROW,
]

RESISTOR_GROUPS = {"0": "R0", "1": "R1", "2": "R2", "3": "R3", "S": "RS", "G": "RG", "X": "RCX", "Y": "RCY"}

# Series order of each resistor: its runs, each a row, a direction and the end where current enters the run.
CHAINS = {
    "RS": [(0, +1, "top"), (3, +1, "top"), (6, -1, "top")],
    "RG": [(6, +1, "bottom"), (0, -1, "bottom")],
    "R0": [(3, +1, "top")],
    "R1": [(2, -1, "bottom"), (4, +1, "top")],
    "R2": [(2, +1, "bottom"), (4, -1, "top")],
    "R3": [(3, +1, "bottom")],
    "RCX": [(5, +1, "top"), (1, -1, "bottom")],
    "RCY": [(5, -1, "top"), (1, -1, "bottom")],
}

# Hops of these resistors go on met1 beyond the heads, the given number of FAR_STEP further out, and all others on
# met2 across the heads, so the two resistors of an interleaved row never cross on one layer. In the middle row R0
# and R3 both pass the Rs unit at the centre, whose heads drop on met2, so both go on met1 and R3's wider hop nests
# outside R0's.
FAR_HOPS = {"R0": 0, "R1": 0, "RG": 0, "RCX": 0, "R3": 1}

# Pins of every net: the current's entry ("in") or exit ("out") of a run, its exit from one numbered unit ("tap"),
# or the emitters of a pnp group.
NETS = {
    "VBG": [("RS", 0, "in")],
    "RTL": [("RS", 2, "tap")],
    "VB": [("RS", 2, "out"), ("RG", 0, "in"), ("R0", 0, "in")],
    "A": [("R0", 0, "out"), ("R1", 0, "in"), ("R2", 0, "in")],
    "VBE1": [("R1", 1, "out"), ("RCX", 0, "in"), ("Q1",)],
    "VY": [("R2", 1, "out"), ("R3", 0, "in"), ("RCY", 0, "in")],
    "VR3": [("R3", 0, "out"), ("Q2",)],
    "VE3": [("RCX", 1, "out"), ("RCY", 1, "out"), ("Q3",)],
    "RS_UPPER_LINK": [("RS", 0, "out"), ("RS", 1, "in")],
    "RS_LOWER_LINK": [("RS", 1, "out"), ("RS", 2, "in")],
    "RG_LINK": [("RG", 0, "out"), ("RG", 1, "in")],
    "R1_LINK": [("R1", 0, "out"), ("R1", 1, "in")],
    "R2_LINK": [("R2", 0, "out"), ("R2", 1, "in")],
    "RCX_LINK": [("RCX", 0, "out"), ("RCX", 1, "in")],
    "RCY_LINK": [("RCY", 0, "out"), ("RCY", 1, "in")],
}
PORTS = ("VBG", "RTL", "VB", "VBE1", "VY", "VR3", "VE3")

# Horizontal met3 tracks of each gap, top to bottom. Gap n lies below resistor row n, and gap -1 above row 0.
# A head drops to its net's track in the gap it faces, or further on where that gap holds none: R1 and R2 run
# straight down past the short middle row. Where a link drops from row 2 and a net rises from row 4 in one
# column, the link's track lies above.
TRACKS = {
    -1: ["VBG", "RTL"],
    0: ["RS_UPPER_LINK", "RG_LINK"],
    1: ["RCX_LINK", "RCY_LINK", "VE3"],
    2: ["VB", "A", "RS_UPPER_LINK"],
    3: ["RS_LOWER_LINK", "R1_LINK", "R2_LINK", "VY", "VBE1", "VR3"],
    4: ["VBE1", "VY", "RCX_LINK", "RCY_LINK"],
    5: ["RS_LOWER_LINK"],
    6: ["VB", "RG_LINK"],
}

# CORE GEOMETRY (um)
PNP_SIZE = 6.7
PNP_PITCH = 6.8                 # 0.1 apart, so collector taps are 0.36 apart (difftap.3 asks 0.27)
UNIT_W = 1.41
UNIT_L = 15.0
SLOT = 2.5
ROW_PITCH = 30.0
ARRAY_GAP = 6.1                 # from the pnp array to the first resistor slot
HEAD_Y = UNIT_L / 2 + 1.0       # centre of a head's contacts, from the unit centre
FAR_TRACK = UNIT_L / 2 + 2.85   # centre of the met1 hops beyond the heads
FAR_STEP = 1.0                  # between nested met1 hops
TRACK_PITCH = 1.5
EDGE_TRACK = UNIT_L / 2 + 4.0   # first track beyond the outer rows, from the row centre
RING_WIDTH = 1.0
RING_GAP = 1.5                  # from the end dummies' heads to the VSS ring
COLUMN_GAP = 1.5                # from the VSS ring to the first riser column


def pnp_placement():
    """The pnp units with their centres in um, the array centred on y = 0."""
    rows = len(PNP_ARRAY)
    origin_y = -((rows - 1) * PNP_PITCH + PNP_SIZE) / 2
    totals = {letter: "".join(PNP_ARRAY).count(letter) for letter in PNP_GROUPS}
    units, count = [], {letter: 0 for letter in PNP_GROUPS}
    for row, pattern in enumerate(PNP_ARRAY):
        for column, letter in enumerate(pattern):
            group = PNP_GROUPS[letter]
            count[letter] += 1
            if group == "dummy":
                name = f"QD{count[letter]:02d}"
            elif totals[letter] == 1:
                name = group
            else:
                name = f"{group}_{count[letter]:0{len(str(totals[letter]))}d}"  # as in the schematic: Q1_1, Q2_01
            x0 = column * PNP_PITCH
            y0 = origin_y + (rows - 1 - row) * PNP_PITCH
            units.append({
                "name": name, "group": group, "row": row, "column": column,
                "x0": x0, "y0": y0, "x": x0 + PNP_SIZE / 2, "y": y0 + PNP_SIZE / 2,
            })
    return units


def resistor_slots():
    """Slot centres of every resistor row, each row centred on the widest one."""
    width = max(len(pattern) for pattern in RESISTOR_ROWS)
    left = len(PNP_ARRAY[0]) * PNP_PITCH + ARRAY_GAP
    rows = []
    for row, pattern in enumerate(RESISTOR_ROWS):
        shift = (width - len(pattern)) / 2
        y = (len(RESISTOR_ROWS) // 2 - row) * ROW_PITCH
        rows.append([(left + (shift + slot) * SLOT, y) for slot in range(len(pattern))])
    return rows


def resistor_placement():
    """Resistor units in series order, with the head where current enters and where it leaves."""
    slots = resistor_slots()
    letters = {group: letter for letter, group in RESISTOR_GROUPS.items()}
    units = []
    for group, runs in CHAINS.items():
        number = 0
        for run, (row, direction, entry) in enumerate(runs):
            found = [slot for slot, mark in enumerate(RESISTOR_ROWS[row]) if mark == letters[group]]
            for slot in found[::direction]:
                number += 1
                exit_ = "top" if entry == "bottom" else "bottom"
                x, y = slots[row][slot]
                units.append({
                    "name": f"{group}{number:02d}", "group": group, "row": row, "slot": slot, "run": run,
                    "x": x, "y": y, "entry": entry, "exit": exit_,
                })
                entry = exit_
    count = 0
    for row, pattern in enumerate(RESISTOR_ROWS):
        for slot, mark in enumerate(pattern):
            if mark == "D":
                count += 1
                x, y = slots[row][slot]
                units.append({"name": f"RD{count:02d}", "group": "dummy", "row": row, "slot": slot, "x": x, "y": y})
    return units


def core_placement():
    return {"pnp": pnp_placement(), "resistors": resistor_placement()}


# DRAWING
def vertical(cell, layer, x, y0, y1):
    rect(cell, layer["met2"], x - 0.3, y0, x + 0.3, y1)


def track(cell, layer, y, x0, x1):
    rect(cell, layer["met3"], x0 - 0.4, y - 0.3, x1 + 0.4, y + 0.3)


def span(y, side, near, far):
    """The interval from near to far beyond y, above it for side +1 and below for -1."""
    return tuple(sorted((y + side * near, y + side * far)))


def head(unit, end):
    return unit["x"], unit["y"] + (HEAD_Y if end == "top" else -HEAD_Y)


def hop(cell, layer, first, second, end):
    """Joins the heads of two units of one resistor at one end, on met1 beyond the heads or on met2 across them."""
    side = 1 if end == "top" else -1
    if first["group"] in FAR_HOPS:
        y = first["y"] + side * (FAR_TRACK + FAR_HOPS[first["group"]] * FAR_STEP)
        for unit in (first, second):
            rect(cell, layer["met1"], unit["x"] - 0.655, unit["y"] + side * HEAD_Y, unit["x"] + 0.655, y + side * 0.3)
        rect(cell, layer["met1"], first["x"] - 0.655, y - 0.3, second["x"] + 0.655, y + 0.3)
    else:
        y = first["y"] + side * HEAD_Y
        for unit in (first, second):
            via1_pad(cell, layer, unit["x"], y, 0.5, 0.8)
        rect(cell, layer["met2"], first["x"] - 0.5, y - 0.8, second["x"] + 0.5, y + 0.8)


def track_heights(slots):
    """The y of every net's track in every gap."""
    rows_y = [row[0][1] for row in slots]
    heights = {}
    for gap, nets in TRACKS.items():
        count = len(nets)
        for index, net in enumerate(nets):
            if gap < 0:
                y = rows_y[0] + EDGE_TRACK + (count - 1 - index) * TRACK_PITCH
            elif gap == len(rows_y) - 1:
                y = rows_y[-1] - EDGE_TRACK - index * TRACK_PITCH
            else:
                y = (rows_y[gap] + rows_y[gap + 1]) / 2 + ((count - 1) / 2 - index) * TRACK_PITCH
            heights[gap, net] = y
    return heights


def pin_end(chains, group, index, end):
    """The head where current enters ("in") or leaves ("out") run index of a resistor, or leaves its unit number
    index ("tap"), and the gap it faces."""
    if end == "tap":
        unit = chains[group][index - 1]
        side = unit["exit"]
    else:
        units = [unit for unit in chains[group] if unit["run"] == index]
        unit = units[0] if end == "in" else units[-1]
        side = unit["entry"] if end == "in" else unit["exit"]
    gap = unit["row"] - 1 if side == "top" else unit["row"]
    return head(unit, side), gap, -1 if side == "top" else +1


def draw(layout, layer):
    top = layout.create_cell("bandgap_core")
    layout.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PNP_GDS))
    pnp_cell = layout.cell(PNP_CELL)
    placement = core_placement()
    pnps, resistors = placement["pnp"], placement["resistors"]
    slots = resistor_slots()
    heights = track_heights(slots)

    # PNP ARRAY
    for unit in pnps:
        place(top, pnp_cell, unit["x0"], unit["y0"])

    # BASE AND COLLECTOR TIES
    # li1 from the base ring across to the collector ring on the right side, clear of the emitter.
    # A dummy's bridge reaches on into the emitter, so all three of its terminals sit on VSS.
    for unit in pnps:
        x0, y0 = unit["x0"], unit["y0"]
        if unit["group"] == "dummy":
            rect(top, layer["li1"], x0 + 4.9, y0 + 3.1, x0 + 6.2, y0 + 3.6)
        else:
            rect(top, layer["li1"], x0 + 5.45, y0 + 1.6, x0 + 6.2, y0 + 2.4)

    # COLLECTOR SEAMS
    # Every collector ring joins its neighbours in li1, and psdm is closed across the 0.1 um seams.
    columns = len(PNP_ARRAY[0])
    rows = len(PNP_ARRAY)
    array_x0, array_y0 = 0.0, pnps[-1]["y0"]
    array_x1 = (columns - 1) * PNP_PITCH + PNP_SIZE
    array_y1 = pnps[0]["y0"] + PNP_SIZE
    for index in range(1, columns):
        seam = index * PNP_PITCH - (PNP_PITCH - PNP_SIZE) / 2
        rect(top, layer["li1"], seam - 0.4, array_y0 + 0.13, seam + 0.4, array_y1 - 0.13)
        rect(top, layer["psdm"], seam - 0.15, array_y0, seam + 0.15, array_y1)
    for index in range(1, rows):
        seam = array_y0 + index * PNP_PITCH - (PNP_PITCH - PNP_SIZE) / 2
        rect(top, layer["li1"], array_x0 + 0.13, seam - 0.4, array_x1 - 0.13, seam + 0.4)
        rect(top, layer["psdm"], array_x0, seam - 0.15, array_x1, seam + 0.15)

    # VSS RING
    # met1 round the resistor array, its left side on the strap that ties the pnp collectors. It carries the dummies,
    # the far end of Rg and the VSS port.
    strap_x0, strap_x1 = array_x1 - 0.3, array_x1 + 0.8
    rect(top, layer["li1"], strap_x0, array_y0 + 0.13, strap_x1, array_y1 - 0.13)
    contacts(top, layer["mcon"], (strap_x0, array_y0 + 0.13, strap_x1, array_y1 - 0.13), 0.17, 0.19, 0.1, 0.1)
    ring_y1 = slots[0][0][1] + FAR_TRACK + 0.3 + RING_GAP
    ring_y0 = slots[-1][0][1] - FAR_TRACK - 0.3 - RING_GAP
    ring_x1 = max(row[-1][0] for row in slots) + 0.655 + RING_GAP
    rect(top, layer["met1"], strap_x0, ring_y0 - RING_WIDTH, strap_x1, ring_y1 + RING_WIDTH)
    rect(top, layer["met1"], ring_x1, ring_y0 - RING_WIDTH, ring_x1 + RING_WIDTH, ring_y1 + RING_WIDTH)
    rect(top, layer["met1"], strap_x0, ring_y1, ring_x1 + RING_WIDTH, ring_y1 + RING_WIDTH)
    rect(top, layer["met1"], strap_x0, ring_y0 - RING_WIDTH, ring_x1 + RING_WIDTH, ring_y0)
    label(top, layer["met1_label"], "VSS", (strap_x0 + strap_x1) / 2, 0.0)

    # EMITTERS
    # Neighbouring plates of one net join in met1 across the channels, which carry no other met1.
    plates = {(unit["row"], unit["column"]): unit for unit in pnps}
    group_nets = {"Q1": "VBE1", "Q2": "VR3", "Q3": "VE3", "dummy": "VSS"}
    emitter_net = {key: group_nets[unit["group"]] for key, unit in plates.items()}
    for (row, column), unit in plates.items():
        net = emitter_net[(row, column)]
        if net == "VSS":
            continue
        for neighbour in ((row, column + 1), (row + 1, column)):
            if emitter_net.get(neighbour) != net:
                continue
            other = plates[neighbour]
            rect(top, layer["met1"], min(unit["x"], other["x"]) - 0.5, min(unit["y"], other["y"]) - 0.5,
                 max(unit["x"], other["x"]) + 0.5, max(unit["y"], other["y"]) + 0.5)

    # Both Q1 units and Q3 reach their tracks on met2, and the Q2 ring from its unit diagonally below the second Q1.
    q1 = [unit for unit in pnps if unit["group"] == "Q1"]
    q2 = plates[(q1[-1]["row"] + 1, q1[-1]["column"] + 1)]
    emitter_pins = {"Q1": q1, "Q2": [q2], "Q3": [unit for unit in pnps if unit["group"] == "Q3"]}

    # RESISTOR UNITS AND IMPLANTS
    for unit in resistors:
        resistor(top, layer, unit["x"], unit["y"], UNIT_W, UNIT_L)
    for row in slots:
        resistor_implants(top, layer, row[0][0], row[-1][0], row[0][1], UNIT_W, UNIT_L)

    # SERIES HOPS
    chains = {}
    for unit in resistors:
        chains.setdefault(unit["group"], []).append(unit)
    for group in CHAINS:
        for first, second in zip(chains[group], chains[group][1:]):
            if first["run"] == second["run"]:
                ordered = sorted((first, second), key=lambda unit: unit["x"])
                hop(top, layer, ordered[0], ordered[1], first["exit"])

    # RESISTOR DUMMIES
    # Both heads of every dummy reach out on met1 to the side of the ring, and Rg ends on its row's dummy.
    for unit in chains["dummy"]:
        ring_side = strap_x1 if unit["slot"] == 0 else ring_x1
        for end in ("top", "bottom"):
            x, y = head(unit, end)
            rect(top, layer["met1"], min(x, ring_side), y - 0.5, max(x, ring_side), y + 0.5)
    last = chains["RG"][-1]
    beside = next(unit for unit in chains["dummy"] if unit["row"] == last["row"] and abs(unit["slot"] - last["slot"]) == 1)
    x, y = head(last, last["exit"])
    rect(top, layer["met1"], min(x, beside["x"]), y - 0.5, max(x, beside["x"]), y + 0.5)

    # NETS
    # Heads drop on met2 to met3 tracks, and a net with tracks in more than one gap climbs a met2 column right of
    # the ring. The pnp emitters reach the track of their net nearest the array.
    columns_x = {}
    for net in NETS:
        if len({gap for gap, name in heights if name == net}) > 1:
            columns_x[net] = ring_x1 + RING_WIDTH + COLUMN_GAP + 0.3 + len(columns_x) * TRACK_PITCH
    for net, pins in NETS.items():
        reach = {}
        for pin in pins:
            if len(pin) == 1:
                for unit in emitter_pins[pin[0]]:
                    gaps = [gap for gap, name in heights if name == net]
                    gap = min(gaps, key=lambda gap: abs(heights[gap, net] - unit["y"]))
                    y = heights[gap, net]
                    via1_pad(top, layer, unit["x"], unit["y"], 0.6, 0.6)
                    vertical(top, layer, unit["x"], min(y, unit["y"]), max(y, unit["y"]))
                    via2_pad(top, layer, unit["x"], y)
                    reach.setdefault(gap, []).append(unit["x"])
                continue
            (x, y_head), gap, step = pin_end(chains, *pin)
            facing = range(gap, len(RESISTOR_ROWS)) if step > 0 else range(gap, -2, -1)
            gap = next(candidate for candidate in facing if (candidate, net) in heights)
            y = heights[gap, net]
            via1_pad(top, layer, x, y_head, 0.5, 0.8)
            vertical(top, layer, x, min(y, y_head), max(y, y_head))
            via2_pad(top, layer, x, y)
            reach.setdefault(gap, []).append(x)
        if net in columns_x:
            column = columns_x[net]
            ys = [heights[gap, net] for gap in reach]
            vertical(top, layer, column, min(ys), max(ys))
            for gap in reach:
                via2_pad(top, layer, column, heights[gap, net])
                reach[gap].append(column)
        for gap, xs in reach.items():
            track(top, layer, heights[gap, net], min(xs), max(xs))
        if net in PORTS:
            gap = min(reach, key=lambda gap: abs(heights[gap, net]))
            label(top, layer["met3_label"], net, min(reach[gap]), heights[gap, net])

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_core", sys.argv)
