import sys

from primitives import (label, merge, mim_cap, rect, resistor, resistor_implants, tap, via1_pad, via2_pad,
                        via3_pad, write_gds)

# PLACEMENT
# Rd0 runs from TAP at the bottom of its first segment up and down the row to VREF at the top of its last, which
# sits next to C1. C1 is a 2 x 2 array of equal MIM units with their top plates on VREF.
RD0_SEGMENTS = 5
CAP_COLUMNS = 2
CAP_ROWS = 2

# GEOMETRY (um)
SEGMENT_W = 0.69
SEGMENT_L = 34.0                # five segments make Rd0's 170 um
SLOT = 2.0
HEAD_Y = SEGMENT_L / 2 + 1.0    # centre of a head's contacts, from the segment centre
CAP_SIDE = 35.0                 # four units make C1's 70 x 70 um
CAP_GAP = 2.0                   # capm.2a asks 0.84
CAP_X0 = 6.0                    # from the last segment to the array, so VREF's met3 pad keeps clear of the plate
STRAP = 10.0                    # met4 between neighbouring top plates
TAP_W = 0.6
TAP_GAP = 1.6                   # from the segment heads to the substrate tap below them


def filter_placement():
    """Rd0 segments in series order, each with the head where current enters, and the MIM units."""
    centre_y = (CAP_ROWS * CAP_SIDE + (CAP_ROWS - 1) * CAP_GAP) / 2
    segments = []
    for index in range(RD0_SEGMENTS):
        entry = "bottom" if index % 2 == 0 else "top"
        segments.append({
            "name": f"XRD0_{index + 1}", "x": -CAP_X0 - (RD0_SEGMENTS - 1 - index) * SLOT, "y": centre_y,
            "entry": entry, "exit": "top" if entry == "bottom" else "bottom",
        })
    caps = []
    for row in range(CAP_ROWS):
        for column in range(CAP_COLUMNS):
            caps.append({
                "name": f"XC1{'ABCD'[len(caps)]}",
                "x0": column * (CAP_SIDE + CAP_GAP), "y0": row * (CAP_SIDE + CAP_GAP), "row": row, "column": column,
            })
    return {"segments": segments, "caps": caps}


# DRAWING
def head(segment, end):
    return segment["x"], segment["y"] + (HEAD_Y if end == "top" else -HEAD_Y)


def draw(layout, layer):
    top = layout.create_cell("bandgap_filter")
    placement = filter_placement()
    segments, caps = placement["segments"], placement["caps"]

    # RD0 SEGMENTS
    for segment in segments:
        resistor(top, layer, segment["x"], segment["y"], SEGMENT_W, SEGMENT_L)
    resistor_implants(top, layer, segments[0]["x"], segments[-1]["x"], segments[0]["y"], SEGMENT_W, SEGMENT_L)

    # SERIES HOPS
    half = SEGMENT_W / 2 - 0.05
    for first, second in zip(segments, segments[1:]):
        x0, y = head(first, first["exit"])
        x1, _ = head(second, second["entry"])
        rect(top, layer["met1"], x0 - half, y - 0.5, x1 + half, y + 0.5)

    # C1 UNITS
    # One met3 sheet under all four units is the bottom plate on VSS, and met4 straps join the top plates.
    plates = [mim_cap(top, layer, cap["x0"], cap["y0"], CAP_SIDE, CAP_SIDE) for cap in caps]
    array_x1 = max(plate["bottom"][2] for plate in plates)
    array_y1 = max(plate["bottom"][3] for plate in plates)
    rect(top, layer["met3"], -0.14, -0.14, array_x1, array_y1)
    for index in range(1, CAP_COLUMNS):
        x = index * (CAP_SIDE + CAP_GAP) - CAP_GAP
        for row in range(CAP_ROWS):
            y = row * (CAP_SIDE + CAP_GAP) + (CAP_SIDE - STRAP) / 2
            rect(top, layer["met4"], x - 0.5, y, x + CAP_GAP + 0.5, y + STRAP)
    for index in range(1, CAP_ROWS):
        y = index * (CAP_SIDE + CAP_GAP) - CAP_GAP
        for column in range(CAP_COLUMNS):
            x = column * (CAP_SIDE + CAP_GAP) + (CAP_SIDE - STRAP) / 2
            rect(top, layer["met4"], x, y - 0.5, x + STRAP, y + CAP_GAP + 0.5)

    # VREF
    # The last head climbs to met4 beside the array and joins the nearest top plate.
    x, y = head(segments[-1], segments[-1]["exit"])
    via1_pad(top, layer, x, y, half, 0.8)
    via2_pad(top, layer, x, y)
    via3_pad(top, layer, x, y)
    rect(top, layer["met4"], x - 0.4, y - 0.4, caps[-1]["x0"] - CAP_SIDE / 2, y + 0.4)
    label(top, layer["met4_label"], "VREF", x, y)

    # TAP
    x, y = head(segments[0], segments[0]["entry"])
    label(top, layer["met1_label"], "TAP", x, y)

    # SUBSTRATE TAP AND VSS
    # A ptap row below the segments, the body of every segment, reaches the bottom plate through a via stack
    # beside the array.
    tap_y1 = segments[0]["y"] - HEAD_Y - 1.0 - TAP_GAP
    tap_y = tap_y1 - TAP_W / 2
    tap(top, layer, (segments[0]["x"] - 1.0, tap_y1 - TAP_W, -1.0, tap_y1), "ptap")
    via1_pad(top, layer, -1.6, tap_y, 0.4, 0.25)
    via2_pad(top, layer, -1.6, tap_y)
    rect(top, layer["met3"], -2.0, tap_y - 0.4, 0.0, tap_y + 0.4)
    label(top, layer["met3_label"], "VSS", -1.6, tap_y)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_filter", sys.argv)
