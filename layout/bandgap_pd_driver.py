import sys

from primitives import STRIP, contacts, label, merge, mos_row, rect, tap, write_gds

# PLACEMENT
# Three inverters left to right, each an NMOS island under a PMOS island with the same strips, so every gate
# runs up from its NMOS pad to its PMOS pad on li1. Stage 3 is three fingers, as in the schematic.
STAGES = [
    {"input": "PD", "output": "pd_n", "fingers": 1, "nmos_w": 0.42, "pmos_w": 1.0},
    {"input": "pd_n", "output": "ENB", "fingers": 1, "nmos_w": 1.26, "pmos_w": 3.0},
    {"input": "ENB", "output": "EN", "fingers": 3, "nmos_w": 1.26, "pmos_w": 3.0},
]

# GEOMETRY (um)
GATE_L = 0.5
STAGE_GAP = 1.2                 # between islands, so the implants of neighbours stay 0.38 apart or more
PMOS_Y = 4.0
LINK_Y = 1.8                    # met1 from one stage's output to the next stage's gates, between the rows
LINK_HEIGHT = 0.4
GATE_BUS_Y = -1.06              # met1 across the NMOS gate pads of a stage
PTAP_Y = -2.6
NTAP_Y = 7.6
TAP_HEIGHT = 0.5


def strip_nets(stage, rail):
    nets = [rail]
    for finger in range(stage["fingers"]):
        nets.append(stage["output"] if finger % 2 == 0 else rail)
    return nets


def driver_placement():
    """Stages with their left edge and the x of every gate, in um."""
    stages, x = [], 0.0
    for index, stage in enumerate(STAGES):
        width = (stage["fingers"] + 1) * STRIP + stage["fingers"] * GATE_L
        gates = [x + STRIP + finger * (STRIP + GATE_L) + GATE_L / 2 for finger in range(stage["fingers"])]
        stages.append({**stage, "index": index, "x0": x, "x1": x + width, "gates": gates})
        x += width + STAGE_GAP
    return stages


# DRAWING
def met1_on_li(cell, layer, box):
    """mcons and met1 over a stretch of li1."""
    rect(cell, layer["met1"], *box)
    contacts(cell, layer["mcon"], box, 0.17, 0.19, 0.0, 0.06)


def draw(layout, layer):
    top = layout.create_cell("bandgap_pd_driver")
    stages = driver_placement()
    left, right = stages[0]["x0"], stages[-1]["x1"]
    pmos_top = PMOS_Y + max(stage["pmos_w"] for stage in stages)

    # DEVICES
    outputs = {}
    for stage in stages:
        nmos = mos_row(top, layer, stage["x0"], 0.0, stage["nmos_w"], GATE_L, strip_nets(stage, "VSS"), "nfet")
        pmos = mos_row(top, layer, stage["x0"], PMOS_Y, stage["pmos_w"], GATE_L, strip_nets(stage, "VDD"), "pfet")

        # RAILS AND OUTPUT
        # Rails run on li1 to the taps. Each output strip climbs on met1 from the NMOS to the PMOS island, and a
        # stage's output strips join at the height of the links.
        for lower, upper in zip(nmos["strips"], pmos["strips"]):
            x0, x1 = lower["li"][0], lower["li"][2]
            if lower["net"] == "VSS":
                rect(top, layer["li1"], x0, PTAP_Y + TAP_HEIGHT / 2, x1, lower["li"][3])
                rect(top, layer["li1"], x0, upper["li"][1], x1, NTAP_Y + TAP_HEIGHT / 2)
                continue
            met1_on_li(top, layer, (x0, lower["li"][1], x1, lower["li"][3]))
            met1_on_li(top, layer, (x0, upper["li"][1], x1, upper["li"][3]))
            rect(top, layer["met1"], x0, lower["li"][1], x1, upper["li"][3])
            outputs.setdefault(stage["output"], (x0 + x1) / 2)
            rect(top, layer["met1"], outputs[stage["output"]] - 0.185, LINK_Y, x1, LINK_Y + LINK_HEIGHT)

        # GATES
        # One li1 line a finger from the NMOS pad to the PMOS pad, the fingers joined on met1 below the NMOS row.
        for lower, upper in zip(nmos["gates"], pmos["gates"]):
            rect(top, layer["li1"], lower["pad"][0], lower["pad"][1], lower["pad"][2], upper["pad"][3])
            met1_on_li(top, layer, (lower["pad"][0], GATE_BUS_Y, lower["pad"][2], GATE_BUS_Y + 0.39))
        pads = [gate["pad"] for gate in nmos["gates"]]
        rect(top, layer["met1"], pads[0][0], GATE_BUS_Y, pads[-1][2], GATE_BUS_Y + 0.39)
        stage["first_gate"] = pads[0]

    # STAGE LINKS
    for stage in stages[1:]:
        pad = stage["first_gate"]
        source = outputs[stage["input"]]
        rect(top, layer["met1"], source - 0.185, LINK_Y, pad[2], LINK_Y + LINK_HEIGHT)
        met1_on_li(top, layer, (pad[0], LINK_Y, pad[2], LINK_Y + LINK_HEIGHT))

    # INPUT
    pad = stages[0]["first_gate"]
    pin_x = left - 1.5
    rect(top, layer["met1"], pin_x, GATE_BUS_Y, pad[2], GATE_BUS_Y + 0.39)
    label(top, layer["met1_label"], "PD", pin_x + 0.2, GATE_BUS_Y + 0.195)

    # TAPS AND WELL
    tap(top, layer, (pin_x, PTAP_Y, right + 0.5, PTAP_Y + TAP_HEIGHT), "ptap")
    tap(top, layer, (pin_x, NTAP_Y, right + 0.5, NTAP_Y + TAP_HEIGHT), "ntap")
    rect(top, layer["nwell"], pin_x - 0.18, PMOS_Y - 0.4, right + 0.68, NTAP_Y + TAP_HEIGHT + 0.18)
    label(top, layer["met1_label"], "VSS", pin_x + 0.5, PTAP_Y + TAP_HEIGHT / 2)
    label(top, layer["met1_label"], "VDD", pin_x + 0.5, NTAP_Y + TAP_HEIGHT / 2)

    # PORTS
    for net in ("ENB", "EN"):
        label(top, layer["met1_label"], net, outputs[net], (LINK_Y + pmos_top) / 2 + 0.5)

    merge(top, layer)
    return top


if __name__ == "__main__":
    write_gds(draw, "bandgap_pd_driver", sys.argv)
