import sys

from primitives import STRIP, contacts, label, merge, rect, write_gds

# PLACEMENT
# One letter a unit, left to right: A is M1 (D1, G1), B is M2 (D2, G2), X a dummy.
ROW = "XABBAX"

DEVICE_NETS = {"A": ("D1", "G1"), "B": ("D2", "G2")}

# GEOMETRY (um)
FINGER_W = 25.0                 # eight fingers of 25/4 a device, 200 um a side
GATE_L = 4.0
UNIT_GAP = 0.6                  # between diffusion islands, so the end gates of every unit see the same neighbour
POLY_TOP = FINGER_W + 0.3
POLY_BOTTOM = -1.1
GATE_CUT_Y = -0.95              # poly licons, 0.78 from the diffusion
TAP_RING_WIDTH = 0.6
RING_SIDE_GAP = 1.0             # from the dummy diffusion to the ring
RING_BOTTOM = -1.5              # inner edges, tight to the row so no diffusion is 15 um from a tap (LU.2)
RING_TOP = FINGER_W + 1.0
BUS_HEIGHT = 0.5
BUS_Y = {"D1": 27.2, "TAIL": 28.1, "D2": 29.0, "G1": -3.2, "G2": -4.1}  # outside the ring, TAIL between the drains


def pair_placement():
    """Units, fingers and source-drain strips, each with its x in um, as the drawing places them."""
    units, fingers, strips = [], [], []
    x = 0.0
    for index, letter in enumerate(ROW):
        dummy = letter == "X"
        if dummy:
            nets = ["VSS", "VSS"]
        else:
            drain = DEVICE_NETS[letter][0]
            nets = [drain, "TAIL", drain, "TAIL", drain]  # four fingers on shared strips, current flowing both ways
        width = len(nets) * STRIP + (len(nets) - 1) * GATE_L
        units.append({"device": letter, "dummy": dummy, "x0": x, "x1": x + width})
        for position, net in enumerate(nets):
            strip_x0 = x + position * (STRIP + GATE_L)
            strips.append({"net": net, "unit": index, "x0": strip_x0, "x1": strip_x0 + STRIP})
            if position < len(nets) - 1:
                gate_x0 = strip_x0 + STRIP
                fingers.append({
                    "device": letter,
                    "dummy": dummy,
                    "unit": index,
                    "x0": gate_x0,
                    "x1": gate_x0 + GATE_L,
                    "x": gate_x0 + GATE_L / 2,
                    "y": FINGER_W / 2,
                })
        x += width + UNIT_GAP
    return {"units": units, "fingers": fingers, "strips": strips}


# DRAWING
def draw(layout, layer):
    top = layout.create_cell("bandgap_pair")
    placement = pair_placement()
    units, fingers, strips = placement["units"], placement["fingers"], placement["strips"]

    left = units[0]["x0"]
    right = units[-1]["x1"]
    ring_x0 = left - RING_SIDE_GAP - TAP_RING_WIDTH
    ring_x1 = right + RING_SIDE_GAP + TAP_RING_WIDTH
    ring_y0 = RING_BOTTOM - TAP_RING_WIDTH
    ring_y1 = RING_TOP + TAP_RING_WIDTH

    # DIFFUSION AND IMPLANTS
    for unit in units:
        rect(top, layer["diff"], unit["x0"], 0, unit["x1"], FINGER_W)
    rect(top, layer["nsdm"], left - 0.2, -0.2, right + 0.2, FINGER_W + 0.2)
    rect(top, layer["lvtn"], left - 0.3, -0.4, right + 0.3, FINGER_W + 0.4)  # dummies are low-threshold as well

    # SOURCE AND DRAIN STRIPS
    # Every pair strip rises on met1 across all three buses, so each drain crosses the same wiring.
    strip_top = max(BUS_Y[net] for net in ("D1", "TAIL", "D2")) + BUS_HEIGHT
    for strip in strips:
        x0, x1 = strip["x0"], strip["x1"]
        wire_x0, wire_x1 = x0 + 0.165, x1 - 0.165
        contacts(top, layer["licon"], (x0, 0, x1, FINGER_W), 0.17, 0.17, 0.265, 0.12)
        if strip["net"] == "VSS":
            rect(top, layer["li1"], wire_x0, 0.04, wire_x1, RING_TOP + 0.1)
            continue
        rect(top, layer["li1"], wire_x0, 0.04, wire_x1, FINGER_W - 0.04)
        contacts(top, layer["mcon"], (x0, 0, x1, FINGER_W), 0.17, 0.19, 0.265, 0.12)
        rect(top, layer["met1"], wire_x0, 0.04, wire_x1, strip_top)
        bus = BUS_Y[strip["net"]]
        contacts(top, layer["via"], (wire_x0, bus, wire_x1, bus + BUS_HEIGHT), 0.15, 0.17, 0.11, 0.175)

    # GATES
    # Pair gate stubs run down across both gate buses alike, and dummy gates go down to the ring on li1.
    stub_bottom = min(BUS_Y["G1"], BUS_Y["G2"])
    for finger in fingers:
        x0, x1 = finger["x0"], finger["x1"]
        rect(top, layer["poly"], x0, POLY_BOTTOM, x1, POLY_TOP)
        pad = (x0 + 0.12, GATE_CUT_Y - 0.1, x1 - 0.12, GATE_CUT_Y + 0.27)
        contacts(top, layer["licon"], (x0, GATE_CUT_Y, x1, GATE_CUT_Y + 0.17), 0.17, 0.17, 0.2, 0)
        if finger["dummy"]:
            rect(top, layer["li1"], pad[0], RING_BOTTOM - 0.1, pad[2], pad[3])
            continue
        rect(top, layer["li1"], *pad)
        contacts(top, layer["mcon"], (x0, GATE_CUT_Y, x1, GATE_CUT_Y + 0.17), 0.17, 0.19, 0.3, 0)
        stub_x0, stub_x1 = x0 + 0.2, x1 - 0.2
        rect(top, layer["met1"], stub_x0, stub_bottom, stub_x1, pad[3])
        bus = BUS_Y[DEVICE_NETS[finger["device"]][1]]
        contacts(top, layer["via"], (stub_x0, bus, stub_x1, bus + BUS_HEIGHT), 0.15, 0.17, 0.085, 0.175)
    rect(top, layer["npc"], left, GATE_CUT_Y - 0.1, right, GATE_CUT_Y + 0.27)

    # BUSES
    pair_x0 = min(strip["x0"] for strip in strips if strip["net"] != "VSS")
    pair_x1 = max(strip["x1"] for strip in strips if strip["net"] != "VSS")
    for net, y in BUS_Y.items():
        rect(top, layer["met2"], pair_x0, y, pair_x1, y + BUS_HEIGHT)
        label(top, layer["met2_label"], net, (pair_x0 + pair_x1) / 2, y + BUS_HEIGHT / 2)

    # SUBSTRATE TAP RING
    # The only substrate contact of the cell, and VSS's port. Its top and bottom sides are tap and li1 alone,
    # because the strips and gate stubs cross them on met1 to reach the buses.
    crossed_sides = [
        (ring_x0, ring_y0, ring_x1, RING_BOTTOM),
        (ring_x0, RING_TOP, ring_x1, ring_y1),
    ]
    metal_sides = [
        (ring_x0, ring_y0, ring_x0 + TAP_RING_WIDTH, ring_y1),
        (ring_x1 - TAP_RING_WIDTH, ring_y0, ring_x1, ring_y1),
    ]
    for x0, y0, x1, y1 in crossed_sides:
        rect(top, layer["tap"], x0, y0, x1, y1)
        rect(top, layer["li1"], x0, y0, x1, y1)
        contacts(top, layer["licon"], (x0 + 0.1, y0, x1 - 0.1, y1), 0.17, 0.17, 0.2, 0.2)
    for x0, y0, x1, y1 in metal_sides:
        rect(top, layer["tap"], x0, y0, x1, y1)
        rect(top, layer["li1"], x0, y0, x1, y1)
        rect(top, layer["met1"], x0, y0, x1, y1)
        inner = (x0, y0 + TAP_RING_WIDTH + 0.1, x1, y1 - TAP_RING_WIDTH - 0.1)  # corners belong to the crossed sides
        contacts(top, layer["licon"], inner, 0.17, 0.17, 0.2, 0.2)
        contacts(top, layer["mcon"], (x0, y0 + 0.1, x1, y1 - 0.1), 0.17, 0.19, 0.2, 0.2)
    rect(top, layer["psdm"], ring_x0 - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, RING_BOTTOM + 0.125)
    rect(top, layer["psdm"], ring_x0 - 0.125, RING_TOP - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)
    rect(top, layer["psdm"], ring_x0 - 0.125, ring_y0 - 0.125, ring_x0 + TAP_RING_WIDTH + 0.125, ring_y1 + 0.125)
    rect(top, layer["psdm"], ring_x1 - TAP_RING_WIDTH - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)
    label(top, layer["met1_label"], "VSS", ring_x0 + TAP_RING_WIDTH / 2, (ring_y0 + ring_y1) / 2)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_pair", sys.argv)
