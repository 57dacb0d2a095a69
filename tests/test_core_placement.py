import pytest

from layout_script import ROOT, load_script, patched_script

SCHEMATIC = ROOT / "cells" / "bandgap_core.spice"
TOLERANCE_UM = 1e-6


def patched_placement(tmp_path, patch_name):
    """The core placement of a copy of the script with one deliberate bug patched in."""
    return patched_script(tmp_path, "bandgap_core", patch_name).core_placement()


PLACEMENT = load_script("bandgap_core").core_placement()
PNPS = PLACEMENT["pnp"]
RESISTORS = PLACEMENT["resistors"]


def centroid(units):
    return (sum(unit["x"] for unit in units) / len(units), sum(unit["y"] for unit in units) / len(units))


def group(units, name):
    return [unit for unit in units if unit["group"] == name]


def array_centre(units):
    xs, ys = [unit["x"] for unit in units], [unit["y"] for unit in units]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def apart(first, second):
    return max(abs(first[0] - second[0]), abs(first[1] - second[1])) > TOLERANCE_UM


def rows(resistors):
    found = {}
    for unit in resistors:
        found.setdefault(unit["row"], []).append(unit)
    return [sorted(units, key=lambda unit: unit["x"]) for _, units in sorted(found.items())]


# RULES

def q3_faults(pnps):
    """Q3 must sit at the centroid that Q1 and Q2 share."""
    q1, q2, q3 = (centroid(group(pnps, name)) for name in ("Q1", "Q2", "Q3"))
    if apart(q3, q1):
        return [f"Q3 at ({q3[0]:.3f}, {q3[1]:.3f}) um, Q1 centroid at ({q1[0]:.3f}, {q1[1]:.3f}) um"]
    if apart(q3, q2):
        return [f"Q3 at ({q3[0]:.3f}, {q3[1]:.3f}) um, Q2 centroid at ({q2[0]:.3f}, {q2[1]:.3f}) um"]
    return []


def curvature_faults(resistors):
    """RCX and RCY must alternate unit by unit in every row that holds them, and both centre on the array."""
    faults = []
    for row in rows(resistors):
        inner = [unit["group"] for unit in row if unit["group"] in ("RCX", "RCY")]
        if any(first == second for first, second in zip(inner, inner[1:])):
            faults.append(f"RCX and RCY do not alternate in row {row[0]['row']}")
    centre = array_centre(resistors)
    for name in ("RCX", "RCY"):
        found = centroid(group(resistors, name))
        if apart(found, centre):
            faults.append(f"{name} centroid ({found[0]:.3f}, {found[1]:.3f}) um, "
                          f"array centre ({centre[0]:.3f}, {centre[1]:.3f}) um")
    return faults


def scaling_faults(resistors):
    """Rs and Rg must share a centroid."""
    rs, rg = centroid(group(resistors, "RS")), centroid(group(resistors, "RG"))
    if apart(rs, rg):
        return [f"Rs centroid ({rs[0]:.3f}, {rs[1]:.3f}) um, Rg centroid ({rg[0]:.3f}, {rg[1]:.3f}) um"]
    return []


# PNP ARRAY

@pytest.mark.parametrize("name, count", [("Q1", 2), ("Q2", 16), ("Q3", 1), ("dummy", 26)])
def test_pnp_counts(name, count):
    assert len(group(PNPS, name)) == count


def test_q1_and_q2_share_a_centroid():
    assert centroid(group(PNPS, "Q1")) == pytest.approx(centroid(group(PNPS, "Q2")), abs=1e-9)


def test_q3_sits_at_the_common_centroid():
    assert q3_faults(PNPS) == []


def test_dummies_form_the_outer_ring():
    last_row = max(unit["row"] for unit in PNPS)
    last_column = max(unit["column"] for unit in PNPS)
    ring = {(unit["row"], unit["column"]) for unit in PNPS
            if unit["row"] in (0, last_row) or unit["column"] in (0, last_column)}
    dummies = {(unit["row"], unit["column"]) for unit in group(PNPS, "dummy")}
    assert ring <= dummies
    assert dummies - ring == {(last_row // 2, 1), (last_row // 2, last_column - 1)}


# RESISTOR ARRAY

@pytest.mark.parametrize("name, count", [
    ("R0", 2), ("R1", 24), ("R2", 24), ("R3", 4), ("RS", 7), ("RG", 88), ("RCX", 16), ("RCY", 16),
])
def test_unit_counts(name, count):
    assert len(group(RESISTORS, name)) == count


def test_a_dummy_at_each_end_of_every_row():
    for row in rows(RESISTORS):
        assert row[0]["group"] == "dummy" and row[-1]["group"] == "dummy"
        assert all(unit["group"] != "dummy" for unit in row[1:-1])


def test_r1_and_r2_alternate_unit_by_unit():
    for row in rows(RESISTORS):
        inner = [unit["group"] for unit in row[1:-1]]
        if "R1" in inner or "R2" in inner:
            assert set(inner) == {"R1", "R2"}
            assert all(first != second for first, second in zip(inner, inner[1:]))


def test_rcx_and_rcy_alternate_and_share_the_array_centre():
    assert curvature_faults(RESISTORS) == []


@pytest.mark.parametrize("name", ["R0", "R1", "R2", "R3", "RCX", "RCY"])
def test_every_resistor_is_centred_on_the_array(name):
    assert centroid(group(RESISTORS, name)) == pytest.approx(array_centre(RESISTORS), abs=1e-9)


def test_rs_and_rg_share_a_centroid():
    assert scaling_faults(RESISTORS) == []


# SCHEMATIC

def test_schematic_names_every_drawn_unit():
    names = [line.split()[0] for line in SCHEMATIC.read_text().splitlines() if line.startswith("X")]
    assert sorted(names) == sorted("X" + unit["name"] for unit in PNPS + RESISTORS)


# DELIBERATE BUGS

@pytest.mark.parametrize("patch_name, group, check, expected", [
    ("core_q3_off_centre.patch", "pnp", q3_faults, ["Q3 at"]),
    ("core_rc_unmirrored.patch", "resistors", curvature_faults, ["RCX centroid", "RCY centroid"]),
    ("core_rc_paired.patch", "resistors", curvature_faults, ["RCX and RCY do not alternate"]),
    ("core_rs_lopsided.patch", "resistors", scaling_faults, ["Rs centroid"]),
])
def test_broken_copy_is_caught(tmp_path, patch_name, group, check, expected):
    faults = check(patched_placement(tmp_path, patch_name)[group])
    for prefix in expected:
        assert any(fault.startswith(prefix) for fault in faults)
