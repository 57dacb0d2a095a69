import pytest

from layout_script import ROOT, load_script, patched_script

SCHEMATIC = ROOT / "cells" / "bandgap_curvature.spice"
TOLERANCE_UM = 1e-6

PLACEMENT = load_script("bandgap_curvature").curvature_placement()
GATES = PLACEMENT["gates"]
RESISTORS = PLACEMENT["resistors"]


def row(gates, name):
    return sorted((gate for gate in gates if gate["row"] == name), key=lambda gate: gate["x"])


# RULES

def centred_row_faults(gates, name, middle, units):
    """The middle device must sit at the centroid of the four units, all in one row, between two end dummies."""
    ordered = row(gates, name)
    faults = []
    if not (ordered[0]["dummy"] and ordered[-1]["dummy"]):
        faults.append(f"{name} row lacks a dummy at each end")
    if any(gate["dummy"] for gate in ordered[1:-1]):
        faults.append(f"{name} row has a dummy inside it")
    found = [gate for gate in ordered if gate["device"] in units]
    centre = [gate for gate in ordered if gate["device"] == middle]
    if len(found) != len(units) or len(centre) != 1:
        return faults + [f"{name} row holds {len(found)} of the units and {len(centre)} of {middle}"]
    centroid_x = sum(gate["x"] for gate in found) / len(found)
    if abs(centre[0]["x"] - centroid_x) > TOLERANCE_UM:
        faults.append(f"{middle} at x {centre[0]['x']:.3f} um, unit centroid at x {centroid_x:.3f} um")
    if any(abs(gate["y"] - centre[0]["y"]) > TOLERANCE_UM for gate in found):
        faults.append(f"{name} units are not in one row with {middle}")
    return faults


def mirror_faults(gates):
    return centred_row_faults(gates, "mirror", "XMP", ["XMC1", "XMC2", "XMC3", "XMC4"])


def cascode_faults(gates):
    return centred_row_faults(gates, "cascode", "XMKP", ["XMK1", "XMK2", "XMK3", "XMK4"])


# ROWS

def test_mp_sits_at_the_centroid_of_the_mirror_units():
    assert mirror_faults(GATES) == []


def test_mkp_sits_at_the_centroid_of_the_cascodes():
    assert cascode_faults(GATES) == []


def test_mirror_and_cascode_rows_share_their_centre():
    middle = {gate["row"]: gate["x"] for gate in GATES if gate["device"] in ("XMP", "XMKP")}
    assert middle["mirror"] == pytest.approx(middle["cascode"], abs=TOLERANCE_UM)


@pytest.mark.parametrize("name, letters", [("mirror", "DCCPCCD"), ("cascode", "DKKPKKD")])
def test_row_order(name, letters):
    assert "".join(gate["letter"] for gate in row(GATES, name)) == letters


@pytest.mark.parametrize("first, second", [("XM1", "XM2"), ("XM3", "XM4")])
def test_pairs_sit_side_by_side(first, second):
    gates = {gate["device"]: gate for gate in GATES}
    ordered = row(GATES, gates[first]["row"])
    positions = [gate["device"] for gate in ordered]
    assert gates[first]["row"] == gates[second]["row"]
    assert abs(positions.index(first) - positions.index(second)) == 1


# RESISTOR ROW

def test_resistor_units_are_evenly_spaced_in_one_row():
    steps = {round(second["x"] - first["x"], 6) for first, second in zip(RESISTORS, RESISTORS[1:])}
    assert len(steps) == 1
    assert len({unit["y"] for unit in RESISTORS}) == 1


def test_resistor_row_has_a_dummy_at_each_end():
    assert RESISTORS[0]["dummy"] and RESISTORS[-1]["dummy"]
    assert not any(unit["dummy"] for unit in RESISTORS[1:-1])


def test_rl_joins_rz_at_z_and_rz_runs_in_order():
    names = [unit["device"] for unit in RESISTORS[1:-1]]
    assert names == [f"XRL{index}" for index in range(5, 0, -1)] + [f"XRZ{index:02d}" for index in range(1, 17)]


def test_cl_stands_clear_of_the_resistor_row():
    plate_x0 = PLACEMENT["cl"]["plate"][0]
    assert plate_x0 > max(unit["x"] for unit in RESISTORS) + 1.0


# SCHEMATIC

def test_schematic_names_every_drawn_device():
    names = [line.split()[0] for line in SCHEMATIC.read_text().splitlines() if line.startswith("X")]
    assert sorted(names) == sorted([unit["device"] for unit in GATES + RESISTORS] + [PLACEMENT["cl"]["device"]])


# DELIBERATE BUG

def test_mp_at_the_end_is_caught(tmp_path):
    gates = patched_script(tmp_path, "bandgap_curvature", "curvature_mp_at_end.patch").curvature_placement()["gates"]
    faults = mirror_faults(gates)
    assert any(fault.startswith("XMP at x") for fault in faults)
