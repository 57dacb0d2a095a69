import sys

import bandgap_pair
from primitives import STRIP, contacts, label, merge, mim_cap, mos_row, mos_width, place, rect, via2_pad, write_gds

# PLACEMENT
# The mirror load, left to right, one island a group: A is a finger of ML1 (drain D1), B one of ML2 (drain N1),
# X a dummy with every terminal on VDD. Each finger is 10/10, so a device is four fingers.
LOAD_ISLANDS = [("X", 10.0), ("ABBAABBA", 10.0), ("X", 10.0)]  # 10 um fingers keep the row near the pair's width
LOAD_LENGTH = 10.0
LOAD_DRAINS = {"A": "D1", "B": "N1", "X": "VDD"}

# The NBIAS units, one 4/4 finger an island: T the tail (XMT1..6), S the sink (XMS1..6), B the cascode bias (XMB1),
# X a dummy on VSS. Tail and sink are mirror images about the bias unit.
NBIAS_ROW = "XTSTSTSBSTSTSTX"
NBIAS_DRAINS = {"T": "TAIL", "S": "OUT", "B": "PB", "X": "VSS"}

# GEOMETRY (um)
ISLAND_GAP = 1.2
ROW_X = 2.0                     # first island, right of the tap's tie
BAND_GAP = 1.6                  # between the buses of two rows
BUS_HEIGHT = 0.5
BUS_PITCH = 0.9
TOP_BUS_RISE = 1.0              # island top to the first strip bus
TAP_Y = (-2.0, -1.5)            # tap strip under each row, below the gate contacts
BOTTOM_BUS_Y = -3.1             # first gate bus, under the tap
TIE_WIDTH = 0.6
RISER_PITCH = 1.6
RISER_WIDTH = 0.6
CHANNEL_GAP = 3.0               # right edge of the widest row to the first riser
CC_SIDE = 24.5                  # 1.2 pF
CC_GAP = 3.0
CC_TAB = 2.0                    # bottom plate past the top plate, for OUT's via


def load_strips(letters):
    """Strip nets of one load island. Strips alternate source and drain, so a strip between fingers of two devices
    must be the shared VDD source, and a drain strip serves fingers of one device only."""
    for parity in (0, 1):
        nets = []
        for index in range(len(letters) + 1):
            if index % 2 == parity:
                nets.append("VDD")
                continue
            neighbours = {letters[finger] for finger in (index - 1, index) if 0 <= finger < len(letters)}
            if len(neighbours) != 1:
                break
            nets.append(LOAD_DRAINS[neighbours.pop()])
        else:
            return nets
    raise ValueError(f"no source and drain order fits the load island {letters}")


def load_placement():
    """Every finger of the mirror load, with its device letter, its island and its centre in um from the row's
    lower left."""
    fingers = []
    x = ROW_X
    for island, (letters, width) in enumerate(LOAD_ISLANDS):
        for index, letter in enumerate(letters):
            x0 = x + STRIP + index * (STRIP + LOAD_LENGTH)
            fingers.append({"device": letter, "dummy": letter == "X", "island": island, "x0": x0,
                            "x1": x0 + LOAD_LENGTH, "x": x0 + LOAD_LENGTH / 2, "y": width / 2})
        x += mos_width(len(letters) + 1, LOAD_LENGTH) + ISLAND_GAP
    return fingers


def side_by_side(specs):
    """Islands from (width, length, kind, strips, gates) left to right from ROW_X."""
    islands, x = [], ROW_X
    for width, length, kind, strips, gates in specs:
        islands.append({"x": x, "width": width, "length": length, "kind": kind, "strips": strips, "gates": gates})
        x += mos_width(len(strips), length) + ISLAND_GAP
    return islands


def rows():
    """Every transistor row from the bottom up: islands, the nets of its strip buses above and gate buses below,
    and its tap."""
    nbias = [(4.0, 4.0, "nfet", [NBIAS_DRAINS[letter], "VSS"], ["VSS" if letter == "X" else "NBIAS"])
             for letter in NBIAS_ROW]
    load = [(width, LOAD_LENGTH, "pfet_lvt", load_strips(letters), ["VDD" if letters == "X" else "D1"] * len(letters))
            for letters, width in LOAD_ISLANDS]
    return [
        {"name": "nbias", "tap": "ptap", "top": ["TAIL", "OUT", "PB", "VSS"], "bottom": ["NBIAS", "VSS"],
         "islands": side_by_side(nbias)},
        {"name": "pair"},
        {"name": "small_nmos", "tap": "ptap", "top": ["NC", "TAIL", "N1", "OUT", "VSS"],
         "bottom": ["NC", "KICK", "ENB", "VSS"], "islands": side_by_side([
             (1.0, 8.0, "nfet", ["NC", "TAIL"], ["NC"]),                       # MB4
             (1.0, 1.0, "nfet", ["N1", "VSS"], ["KICK"]),                      # MK
             (1.0, 0.5, "nfet", ["OUT", "VSS", "NC"], ["ENB", "ENB"]),         # MPD, MPC
         ])},
        {"name": "cascodes", "tap": "ptap", "top": ["S1", "D1", "N1", "S2"], "bottom": ["NC", "VSS"],
         "islands": side_by_side([
             (10.0, 1.0, "nfet_lvt", ["S1", "D1", "S1"], ["NC", "NC"]),        # MC1
             (10.0, 1.0, "nfet_lvt", ["S2", "N1", "S2"], ["NC", "NC"]),        # MC2
         ])},
        {"name": "small_pmos", "tap": "ntap", "top": ["HS", "VDD", "PB", "NC", "N1"],
         "bottom": ["ENB", "PB", "EN", "VDD"], "islands": side_by_side([
             (5.0, 0.15, "pfet", ["HS", "VDD", "HS", "VDD", "HS"], ["ENB"] * 4),  # MH
             (4.0, 4.0, "pfet_lvt", ["PB", "VDD", "NC"], ["PB", "PB"]),        # MB2, MB3
             (1.0, 0.5, "pfet", ["N1", "VDD", "PB"], ["EN", "EN"]),            # MPU, MPB
         ])},
        {"name": "output", "tap": "ntap", "top": ["HS", "OUT"], "bottom": ["N1", "VDD"],
         "islands": side_by_side([
             (12.0, 6.0, "pfet_lvt", ["HS", "OUT"] * 6 + ["HS"], ["N1"] * 12),  # MO
         ])},
        {"name": "load", "tap": "ntap", "top": ["D1", "N1", "VDD"], "bottom": ["D1", "VDD"],
         "islands": side_by_side(load)},
    ]


# Riser order in the channel, left to right.
RISERS = ["VSS", "VDD", "TAIL", "NC", "PB", "ENB", "S1", "D1", "N1", "HS", "S2", "OUT"]
RISER_LABELS = {"VSS", "VDD", "ENB", "OUT", "N1"}  # N1 as well, so the bench can read it on the extracted cell
BUS_LABELS = {"INN", "INP", "NBIAS", "KICK", "EN"}
PAIR_NETS = {"D1": "S1", "D2": "S2", "TAIL": "TAIL", "G1": "INN", "G2": "INP"}


# DRAWING
def via1_stack(cell, layer, x0, x1, bus_y):
    contacts(cell, layer["via"], (x0, bus_y, x1, bus_y + BUS_HEIGHT), 0.15, 0.17, 0.085, 0.175)


def via3_pad(cell, layer, x, y):
    box = (x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    contacts(cell, layer["via3"], box, 0.2, 0.2, 0.1, 0.1)
    rect(cell, layer["met3"], *box)
    rect(cell, layer["met4"], *box)


def row_extent(row):
    top = max(item["width"] for item in row["islands"]) + TOP_BUS_RISE + (len(row["top"]) - 1) * BUS_PITCH
    bottom = BOTTOM_BUS_Y - (len(row["bottom"]) - 1) * BUS_PITCH
    right = max(item["x"] + mos_width(len(item["strips"]), item["length"]) for item in row["islands"])
    return bottom, top + BUS_HEIGHT, right


def draw_row(cell, layer, row, x, y, buses):
    """One row moved right by x with its island bottom at y: strips rise on met1 to their buses, gates drop to
    theirs, and the tap strip under the islands ties to its rail's bus at the left end. Appends (net, bus y, x0, x1)
    to buses."""
    _, _, right = row_extent(row)
    first_top = y + max(item["width"] for item in row["islands"]) + TOP_BUS_RISE
    top_y = {net: first_top + index * BUS_PITCH for index, net in enumerate(row["top"])}
    bottom_y = {}
    for index, net in enumerate(row["bottom"]):
        bottom_y.setdefault(net, y + BOTTOM_BUS_Y - index * BUS_PITCH)
    spans = {}

    def reach(key, x0, x1):
        low, high = spans.get(key, (x0, x1))
        spans[key] = (min(low, x0), max(high, x1))

    for item in row["islands"]:
        drawn = mos_row(cell, layer, x + item["x"], y, item["width"], item["length"], item["strips"], item["kind"])

        # STRIPS
        for strip in drawn["strips"]:
            x0, y0, x1, _ = strip["box"]
            wire_x0, wire_x1 = x0 + 0.165, x1 - 0.165
            bus = top_y[strip["net"]]
            contacts(cell, layer["mcon"], strip["box"], 0.17, 0.19, 0.265, 0.12)
            rect(cell, layer["met1"], wire_x0, y0 + 0.04, wire_x1, bus + BUS_HEIGHT)
            via1_stack(cell, layer, wire_x0, wire_x1, bus)
            reach(("top", strip["net"]), wire_x0, wire_x1)

        # GATES
        for gate, net in zip(drawn["gates"], item["gates"]):
            bus = bottom_y[net]
            centre = gate["x"]
            contacts(cell, layer["mcon"], (centre - 0.085, y - 0.95, centre + 0.085, y - 0.78), 0.17, 0.19, 0, 0)
            rect(cell, layer["met1"], centre - 0.15, bus, centre + 0.15, y - 0.70)
            via1_stack(cell, layer, centre - 0.15, centre + 0.15, bus)
            reach(("bottom", net), centre - 0.15, centre + 0.15)

    # TAP
    # li1 alone under the row, so the gate stubs cross it. Its tie drops on met1 at the left end to the rail.
    kind = row["tap"]
    rail = "VSS" if kind == "ptap" else "VDD"
    tap_box = (x, y + TAP_Y[0], x + right + 0.5, y + TAP_Y[1])
    rect(cell, layer["tap"], *tap_box)
    rect(cell, layer["psdm" if kind == "ptap" else "nsdm"], x - 0.125, y + TAP_Y[0] - 0.125, x + right + 0.625,
         y + TAP_Y[1] + 0.125)
    rect(cell, layer["li1"], *tap_box)
    contacts(cell, layer["licon"], tap_box, 0.17, 0.17, 0.12, 0.12)
    tie = (x, y + TAP_Y[0], x + TIE_WIDTH, y + TAP_Y[1])
    contacts(cell, layer["mcon"], tie, 0.17, 0.19, 0.1, 0.1)
    rect(cell, layer["met1"], x, bottom_y[rail], x + TIE_WIDTH, y + TAP_Y[1])
    via1_stack(cell, layer, x, x + TIE_WIDTH, bottom_y[rail])
    reach(("bottom", rail), x, x + TIE_WIDTH)

    for (side, net), (x0, x1) in spans.items():
        buses.append((net, (top_y if side == "top" else bottom_y)[net], x0, x1))


def draw(layout, layer):
    pair = bandgap_pair.draw(layout, layer)
    top = layout.create_cell("bandgap_opamp")

    # ROWS
    # Stacked out from the pair at the origin, below it and above it, each row's buses clear of the next. Every row
    # is pushed right against the channel, which keeps the buses of the short rows short.
    pair_placement = bandgap_pair.pair_placement()
    pair_bottom = min(bandgap_pair.BUS_Y.values())
    pair_top = max(bandgap_pair.BUS_Y.values()) + bandgap_pair.BUS_HEIGHT
    pair_right = pair_placement["units"][-1]["x1"] + bandgap_pair.RING_SIDE_GAP + bandgap_pair.TAP_RING_WIDTH
    all_rows = rows()
    pair_index = [row["name"] for row in all_rows].index("pair")
    row_y = {}
    floor = pair_bottom
    for row in reversed(all_rows[:pair_index]):
        bottom, height, _ = row_extent(row)
        row_y[row["name"]] = floor - BAND_GAP - height
        floor = row_y[row["name"]] + bottom
    ceiling = pair_top
    for row in all_rows[pair_index + 1:]:
        bottom, height, _ = row_extent(row)
        row_y[row["name"]] = ceiling + BAND_GAP - bottom
        ceiling = row_y[row["name"]] + height
    width = max([pair_right] + [row_extent(row)[2] for row in all_rows if row["name"] != "pair"])

    row_x = {row["name"]: width - row_extent(row)[2] for row in all_rows if row["name"] != "pair"}
    buses = []
    for row in all_rows:
        if row["name"] != "pair":
            draw_row(top, layer, row, row_x[row["name"]], row_y[row["name"]], buses)
    place(top, pair, 0, 0)

    # PAIR BUSES
    # The pair's own buses carry on in the top cell to the channel, and its ring joins VSS on the right.
    pair_x1 = max(strip["x1"] for strip in pair_placement["strips"] if strip["net"] != "VSS")
    for net, y in bandgap_pair.BUS_Y.items():
        buses.append((PAIR_NETS[net], y, pair_x1 - 1.0, pair_x1))
    ring_y = bandgap_pair.FINGER_W / 2
    ring_x = pair_right - bandgap_pair.TAP_RING_WIDTH / 2
    contacts(top, layer["via"], (ring_x - 0.3, ring_y - 0.25, ring_x + 0.3, ring_y + 0.25), 0.15, 0.17, 0.08, 0.08)
    buses.append(("VSS", ring_y - 0.25, ring_x - 0.3, ring_x + 0.3))

    # CHANNEL
    # One met3 riser a net that more than one row uses, each bus running right on met2 to its riser.
    channel = width + CHANNEL_GAP
    riser_x = {net: channel + index * RISER_PITCH for index, net in enumerate(RISERS)}
    levels = {}
    for net, y, x0, x1 in buses:
        if net in riser_x:
            x1 = riser_x[net] + 0.4
            via2_pad(top, layer, riser_x[net], y + BUS_HEIGHT / 2)
            levels.setdefault(net, []).append(y + BUS_HEIGHT / 2)
        rect(top, layer["met2"], x0, y, x1, y + BUS_HEIGHT)
    for net, heights in levels.items():
        x = riser_x[net]
        rect(top, layer["met3"], x - RISER_WIDTH / 2, min(heights), x + RISER_WIDTH / 2, max(heights))
        if net in RISER_LABELS:
            label(top, layer["met3_label"], net, x, (min(heights) + max(heights)) / 2)

    # BUS LABELS
    # Ports that live on one row's bus are labelled there, at the left end.
    for net, y, x0, x1 in buses:
        if net in BUS_LABELS:
            label(top, layer["met2_label"], net, x0 + 0.3, y + BUS_HEIGHT / 2)

    # COMPENSATION
    # Cc sits left of the short rows above the pair. Both plates are reached on met4 over the risers: the top plate
    # (S2) directly, the bottom plate (OUT) through a met3 tab beside it.
    joint = (min(levels["S2"]) + max(levels["S2"])) / 2
    cap_x = min(row_x[name] for name in ("small_nmos", "cascodes", "small_pmos")) - CC_GAP - CC_TAB - CC_SIDE
    cap_y = joint - CC_SIDE / 2
    plates = mim_cap(top, layer, cap_x, cap_y, CC_SIDE, CC_SIDE)
    via3_pad(top, layer, riser_x["S2"], joint)
    rect(top, layer["met4"], cap_x + CC_SIDE - 1.0, joint - 0.4, riser_x["S2"], joint + 0.4)
    tab_x = plates["bottom"][2] + CC_TAB / 2
    tab_y = plates["bottom"][1] + 1.0
    rect(top, layer["met3"], plates["bottom"][2] - 0.1, plates["bottom"][1], tab_x + 0.4, tab_y + 0.4)
    via3_pad(top, layer, tab_x, tab_y)
    via3_pad(top, layer, riser_x["OUT"], tab_y)
    rect(top, layer["met4"], tab_x - 0.4, tab_y - 0.4, riser_x["OUT"], tab_y + 0.4)

    # N-WELL
    # One well under every PMOS row, each row's part from below its tap to below the next row's tap, so the parts
    # abut and the well steps out with the rows.
    pmos = [row for row in all_rows if row.get("tap") == "ntap"]
    edges = [row_y[row["name"]] + TAP_Y[0] - 0.5 for row in pmos]
    edges.append(row_y[pmos[-1]["name"]] + max(item["width"] for item in pmos[-1]["islands"]) + 0.5)
    for row, low, high in zip(pmos, edges, edges[1:]):
        rect(top, layer["nwell"], row_x[row["name"]] - 0.5, low, width + 1.0, high)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_opamp", sys.argv)
