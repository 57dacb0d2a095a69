import math

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
}
CUTS = ("licon", "mcon", "via", "via2", "via3")


# SHAPES
# klayout is imported only where shapes are made, so a placement loads in plain Python.
def rect(cell, layer, x0, y0, x1, y1):
    import klayout.db as db
    cell.shapes(layer).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut_positions(low, high, size, space, enclosure):
    """Lower edges of as many cuts as fit between low and high, centred."""
    room = high - low - 2 * enclosure
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
    span = count * size + (count - 1) * space
    start = round((low + (high - low - span) / 2) * 200)  # on the 5 nm grid, so every gap is exactly space
    step = round((size + space) * 200)
    return [(start + i * step) / 200 for i in range(count)]


def contacts(cell, layer, box, size, space, enclosure_x, enclosure_y):
    x0, y0, x1, y1 = box
    for cx in cut_positions(x0, x1, size, space, enclosure_x):
        for cy in cut_positions(y0, y1, size, space, enclosure_y):
            rect(cell, layer, cx, cy, cx + size, cy + size)


def label(cell, layer, text, x, y):
    import klayout.db as db
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# CELLS
def new_layout():
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layer = {key: layout.layer(*number) for key, number in LAYERS.items()}
    return layout, layer


def merge(cell, layer):
    """Merges each drawn layer of one cell but the cuts and labels."""
    import klayout.db as db

    for name in layer:
        if name.endswith("_label") or name in CUTS:
            continue
        region = db.Region(cell.shapes(layer[name]))
        cell.shapes(layer[name]).clear()
        cell.shapes(layer[name]).insert(region.merged())


def write_gds(draw, name, argv):
    """Draws one cell into a new layout and writes it as NAME.gds into the folder that argv names (build/gds)."""
    from pathlib import Path

    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    layout, layer = new_layout()
    draw(layout, layer)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))


def place(parent, child, x, y):
    import klayout.db as db
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


# VIAS
def via1_pad(cell, layer, x, y, half_width=0.5, half_height=0.5):
    """met1 to met2 on a landing that the caller has drawn in met1."""
    box = (x - half_width, y - half_height, x + half_width, y + half_height)
    contacts(cell, layer["via"], box, 0.15, 0.17, 0.1, 0.1)
    rect(cell, layer["met2"], *box)


def via2_pad(cell, layer, x, y):
    box = (x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    contacts(cell, layer["via2"], box, 0.2, 0.2, 0.1, 0.1)
    rect(cell, layer["met2"], *box)
    rect(cell, layer["met3"], *box)


def via3_pad(cell, layer, x, y):
    """met3 to met4 on one cut."""
    box = (x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    contacts(cell, layer["via3"], box, 0.2, 0.2, 0.2, 0.2)
    rect(cell, layer["met3"], *box)
    rect(cell, layer["met4"], *box)


def li_met1(cell, layer, box):
    """li1 and met1 over one box, joined by as many mcons as fit."""
    rect(cell, layer["li1"], *box)
    rect(cell, layer["met1"], *box)
    contacts(cell, layer["mcon"], box, 0.17, 0.19, 0.06, 0.06)


# POLY RESISTOR
# A res_high_po unit of the given width and body length, centred on x, y, with its heads in li1 and met1.
RESISTOR_HEAD = 2.08            # poly past the body, licons start at the body edge


def resistor(cell, layer, x, y, width, length):
    body = length / 2
    end = body + RESISTOR_HEAD
    rect(cell, layer["poly"], x - width / 2, y - end, x + width / 2, y + end)
    rect(cell, layer["poly_res"], x - width / 2, y - body, x + width / 2, y + body)
    for side in (+1, -1):
        low, high = sorted((y + side * body, y + side * (body + 2.0)))
        for cx in cut_positions(x - width / 2, x + width / 2, 0.19, 0.52, 0.25):
            rect(cell, layer["licon"], cx, low, cx + 0.19, high)  # 0.19 x 2.0 resistor licon
        low, high = sorted((y + side * (body - 0.08), y + side * end))
        rect(cell, layer["li1"], x - width / 2, low, x + width / 2, high)
        low, high = sorted((y + side * (body - 0.055), y + side * (end - 0.03)))
        rect(cell, layer["met1"], x - width / 2 + 0.05, low, x + width / 2 - 0.05, high)
        contacts(cell, layer["mcon"], (x - width / 2, low, x + width / 2, high), 0.17, 0.19, 0.08, 0.04)


def resistor_implants(cell, layer, x0, x1, y, width, length):
    """rpm, psdm and npc over a row of units whose centres run from x0 to x1 at height y."""
    end = length / 2 + RESISTOR_HEAD
    rect(cell, layer["rpm"], x0 - width / 2 - 0.2, y - end - 0.2, x1 + width / 2 + 0.2, y + end + 0.2)
    rect(cell, layer["psdm"], x0 - width / 2 - 0.11, y - end - 0.11, x1 + width / 2 + 0.11, y + end + 0.11)
    rect(cell, layer["npc"], x0 - width / 2 - 0.095, y - end - 0.095, x1 + width / 2 + 0.095, y + end + 0.095)


# MOS ROW
# Gates on one diffusion island, between source-drain strips. kind is nfet, nfet_lvt, pfet or pfet_lvt.
STRIP = 0.7                     # one licon column with room to the gate on both sides
GATE_PAD = 0.37                 # poly under a gate contact, wider than a short gate
GATE_CUT_Y = -0.95              # poly licons below the island, 0.78 from the diffusion


def mos_row(cell, layer, x, y, width, length, nets, kind):
    """Draws the island with its lower left at x, y, strips carrying nets in order, and returns the strips and
    gates, each with its box. Every gate has a poly contact below the island, whose li1 pad the caller wires."""
    count = len(nets)
    x1 = x + count * STRIP + (count - 1) * length
    rect(cell, layer["diff"], x, y, x1, y + width)
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    rect(cell, layer[implant], x - 0.125, y - 0.125, x1 + 0.125, y + width + 0.125)
    if kind.endswith("_lvt"):
        rect(cell, layer["lvtn"], x - 0.18, y - 0.18, x1 + 0.18, y + width + 0.18)
    if kind.startswith("pfet"):
        grow = max(0.18, (0.84 - width) / 2)  # nwell.1 asks 0.84 um
        rect(cell, layer["nwell"], x - 0.18, y - grow, x1 + 0.18, y + width + grow)

    strips, gates = [], []
    for index, net in enumerate(nets):
        strip_x0 = x + index * (STRIP + length)
        box = (strip_x0, y, strip_x0 + STRIP, y + width)
        contacts(cell, layer["licon"], box, 0.17, 0.17, 0.265, 0.06 if width < 0.5 else 0.12)
        li = (strip_x0 + 0.165, y + 0.04 if width >= 0.5 else y, strip_x0 + STRIP - 0.165,
              y + width - 0.04 if width >= 0.5 else y + width)
        rect(cell, layer["li1"], *li)
        strips.append({"net": net, "box": box, "li": li})
        if index < count - 1:
            gate_x0 = strip_x0 + STRIP
            centre = gate_x0 + length / 2
            pad_half = max(length, GATE_PAD) / 2
            rect(cell, layer["poly"], gate_x0, y + GATE_CUT_Y - 0.15, gate_x0 + length, y + width + 0.13)
            pad = (centre - pad_half, y + GATE_CUT_Y - 0.15, centre + pad_half, y + GATE_CUT_Y + 0.32)
            rect(cell, layer["poly"], *pad)
            rect(cell, layer["licon"], centre - 0.085, y + GATE_CUT_Y, centre + 0.085, y + GATE_CUT_Y + 0.17)
            li_pad = (centre - 0.085 - 0.08 * (length >= 0.33), y + GATE_CUT_Y - 0.08,
                      centre + 0.085 + 0.08 * (length >= 0.33), y + GATE_CUT_Y + 0.25)
            rect(cell, layer["li1"], *li_pad)
            rect(cell, layer["npc"], pad[0] - 0.1, y + GATE_CUT_Y - 0.1, pad[2] + 0.1, y + GATE_CUT_Y + 0.27)
            gates.append({"box": (gate_x0, y, gate_x0 + length, y + width), "x": centre, "y": y + width / 2,
                          "pad": li_pad})
    return {"strips": strips, "gates": gates, "box": (x, y, x1, y + width)}


def mos_width(count, length):
    """Width of an island of count strips with gates of the given length between them."""
    return count * STRIP + (count - 1) * length


# TAPS
def tap(cell, layer, box, kind):
    """A substrate (ptap, to VSS) or well (ntap, to VDD) tap over box, with li1 and met1 on it."""
    x0, y0, x1, y1 = box
    rect(cell, layer["tap"], *box)
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, layer[implant], x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "ntap":
        rect(cell, layer["nwell"], x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    contacts(cell, layer["licon"], box, 0.17, 0.17, 0.12, 0.12)
    li_met1(cell, layer, box)


# MIM CAPACITOR
# cap_mim_m3_1: met3 is the bottom plate, capm the top plate, reached from met4 through via3.
def mim_cap(cell, layer, x, y, width, length):
    """One capacitor of width by length um with its top plate's lower left at x, y. Returns the bottom plate's
    met3 box and the top plate's met4 box."""
    top = (x, y, x + width, y + length)
    bottom = (x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    rect(cell, layer["met3"], *bottom)
    rect(cell, layer["capm"], *top)
    contacts(cell, layer["via3"], top, 0.2, 0.2, 0.2, 0.2)
    rect(cell, layer["met4"], *top)
    return {"bottom": bottom, "top": top}
