import pytest

from layout_script import ROOT, load_script, patched_script

SCHEMATIC = ROOT / "cells" / "bandgap_bias.spice"
TOLERANCE_UM = 1e-6

LAYOUT = load_script("bandgap_bias")
PLACEMENT = LAYOUT.bias_placement()


def centroid(units):
    return (sum(unit["x"] for unit in units) / len(units), sum(unit["y"] for unit in units) / len(units))


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def schematic_lines():
    return [line.split() for line in SCHEMATIC.read_text().splitlines() if line.startswith("X")]


# RULES

def centroid_faults(placement):
    """M5 must sit at the centroid of the eight M6 units, with no other device inside the array."""
    units = placement["array"]
    m5 = [unit for unit in units if unit["device"] == "M5"]
    m6 = [unit for unit in units if unit["device"] == "M6"]
    faults = []
    if len(m5) != 1 or len(m6) != 8:
        return [f"array holds {len(m5)} M5 and {len(m6)} M6 units"]
    centre, target = centroid(m5), centroid(m6)
    if max(abs(centre[0] - target[0]), abs(centre[1] - target[1])) > TOLERANCE_UM:
        faults.append(f"M5 centre ({centre[0]:.3f}, {centre[1]:.3f}) um, "
                      f"M6 centroid ({target[0]:.3f}, {target[1]:.3f}) um")
    box = LAYOUT.array_box(units)
    islands = [(device["name"], (device["x0"], device["y0"], device["x1"], device["y1"]))
               for device in placement["nmos"] + placement["pmos"]]
    half_w, half_l = LAYOUT.RB_W / 2, LAYOUT.RB_L / 2
    islands += [(unit["name"], (unit["x"] - half_w, unit["y"] - half_l, unit["x"] + half_w, unit["y"] + half_l))
                for unit in placement["rb"]]
    for name, island in islands:
        if overlaps(island, box):
            faults.append(f"{name} inside the multiplier array")
    return faults


# MULTIPLIER ARRAY

def test_m5_sits_at_the_m6_centroid():
    assert centroid_faults(PLACEMENT) == []


def test_m5_is_the_centre_unit():
    units = PLACEMENT["array"]
    m5 = next(unit for unit in units if unit["device"] == "M5")
    assert (m5["row"], m5["column"]) == (len(LAYOUT.ARRAY) // 2, len(LAYOUT.ARRAY[0]) // 2)


def test_dummies_form_the_outer_ring():
    units = PLACEMENT["array"]
    last_row = max(unit["row"] for unit in units)
    last_column = max(unit["column"] for unit in units)
    ring = {(unit["row"], unit["column"]) for unit in units
            if unit["row"] in (0, last_row) or unit["column"] in (0, last_column)}
    assert ring == {(unit["row"], unit["column"]) for unit in units if unit["device"] == "dummy"}


def test_array_units_are_equal():
    sizes = {(round(unit["x1"] - unit["x0"], 6), round(unit["y1"] - unit["y0"], 6)) for unit in PLACEMENT["array"]}
    assert len(sizes) == 1


# MIRROR

def test_m7_m8_m9_side_by_side():
    pmos = {device["name"]: device for device in PLACEMENT["pmos"]}
    row = [pmos[name] for name in ("M7", "M8", "M9")]
    assert len({device["y0"] for device in row}) == 1
    gaps = [round(second["x0"] - first["x1"], 6) for first, second in zip(row, row[1:])]
    assert len(set(gaps)) == 1
    names = [device["name"] for device in PLACEMENT["pmos"]]
    assert names[names.index("M7"):names.index("M7") + 3] == ["M7", "M8", "M9"]


# RB

def test_rb_segments_with_a_dummy_at_each_end():
    units = sorted(PLACEMENT["rb"], key=lambda unit: unit["x"])
    assert units[0]["dummy"] and units[-1]["dummy"]
    assert not any(unit["dummy"] for unit in units[1:-1])
    assert len({round(unit["y"], 6) for unit in units}) == 1


# SCHEMATIC

def test_schematic_names_every_drawn_unit():
    names = {fields[0] for fields in schematic_lines()}
    assert {"X" + unit["name"] for unit in PLACEMENT["array"]} <= names
    dummies = [fields for fields in schematic_lines() if fields[0].startswith("XMD")]
    assert len(dummies) == sum(unit["device"] == "dummy" for unit in PLACEMENT["array"])
    assert all(fields[1:5] == ["VSS"] * 4 for fields in dummies)
    drawn = {"X" + name for device in PLACEMENT["nmos"] + PLACEMENT["pmos"] for name in device["devices"]}
    assert drawn <= names
    assert all(len(device["devices"]) == len(device["gate_nets"]) for device in PLACEMENT["nmos"] + PLACEMENT["pmos"])


def test_schematic_rb_follows_the_fold():
    lines = [fields for fields in schematic_lines() if "res_high_po" in fields[4]]
    sizes = [{key: float(value) for key, value in (field.split("=") for field in fields[5:7])} for fields in lines]
    segments = [size for fields, size in zip(lines, sizes) if fields[0].startswith("XRB")]
    dummies = [fields for fields in lines if fields[0].startswith("XRD")]
    assert len(segments) == LAYOUT.RB_SEGMENTS
    assert all(size["l"] == LAYOUT.RB_L and size["w"] == LAYOUT.RB_W for size in segments)
    assert len(dummies) == sum(unit["dummy"] for unit in PLACEMENT["rb"])
    assert all(fields[1:4] == ["VSS", "VSS", "VSS"] for fields in dummies)


# DELIBERATE BUGS

def test_m5_off_centre_copy_is_caught(tmp_path):
    faults = centroid_faults(patched_script(tmp_path, "bandgap_bias", "bias_m5_off_centre.patch").bias_placement())
    assert any(fault.startswith("M5 centre") for fault in faults)
