import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import bandgap_layout  # noqa: E402

PLACEMENT = bandgap_layout.core_placement()
PNPS = PLACEMENT["pnp"]
RESISTORS = PLACEMENT["resistors"]


def centroid(units):
    return (sum(unit["x"] for unit in units) / len(units), sum(unit["y"] for unit in units) / len(units))


def group(units, name):
    return [unit for unit in units if unit["group"] == name]


def array_centre(units):
    xs, ys = [unit["x"] for unit in units], [unit["y"] for unit in units]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


# PNP ARRAY

def test_one_q1_and_eight_q2():
    assert len(group(PNPS, "Q1")) == 1
    assert len(group(PNPS, "Q2")) == 8


def test_q1_and_q2_share_a_centroid():
    assert centroid(group(PNPS, "Q1")) == pytest.approx(centroid(group(PNPS, "Q2")), abs=1e-9)


def test_dummies_form_the_outer_ring():
    last_row = max(unit["row"] for unit in PNPS)
    last_column = max(unit["column"] for unit in PNPS)
    ring = {(unit["row"], unit["column"]) for unit in PNPS
            if unit["row"] in (0, last_row) or unit["column"] in (0, last_column)}
    assert {(unit["row"], unit["column"]) for unit in group(PNPS, "dummy")} == ring


# RESISTOR ARRAY

@pytest.mark.parametrize("name, count", [("R0", 7), ("R1", 24), ("R2", 24), ("R3", 4)])
def test_unit_counts(name, count):
    assert len(group(RESISTORS, name)) == count


def rows():
    found = {}
    for unit in RESISTORS:
        found.setdefault(unit["row"], []).append(unit)
    return [sorted(units, key=lambda unit: unit["x"]) for _, units in sorted(found.items())]


def test_a_dummy_at_each_end_of_every_row():
    for row in rows():
        assert row[0]["group"] == "dummy" and row[-1]["group"] == "dummy"
        assert all(unit["group"] != "dummy" for unit in row[1:-1])


def test_r1_and_r2_alternate_unit_by_unit():
    for row in rows():
        inner = [unit["group"] for unit in row[1:-1]]
        if "R1" in inner or "R2" in inner:
            assert set(inner) == {"R1", "R2"}
            assert all(first != second for first, second in zip(inner, inner[1:]))


@pytest.mark.parametrize("name", ["R0", "R1", "R2", "R3"])
def test_every_resistor_is_centred_on_the_array(name):
    assert centroid(group(RESISTORS, name)) == pytest.approx(array_centre(RESISTORS), abs=1e-9)
