import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TAPS = 64


def resistors(path, prefix):
    """(w, l) of every res_high_po line of a file whose name starts with prefix, in order."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith(prefix) and "sky130_fd_pr__res_high_po" in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            found.append((float(sizes["w"]), float(sizes["l"])))
    return found


def test_rz_stand_in_is_the_cells_rz():
    assert resistors(ROOT / "benches/core.sp", "XRZ") == resistors(ROOT / "cells/bandgap_curvature.spice", "XRZ")


def test_string_stand_ins_hold_the_units_on_either_side_of_the_code_0_tap():
    units = resistors(ROOT / "cells/bandgap_trim.spice", "XRT")
    assert len({unit for unit in units}) == 1
    width, length = units[0]
    below = len(units) - TAPS + TAPS // 2
    assert resistors(ROOT / "benches/core.sp", "XSTRL") == [(width, pytest.approx(below * length))]
    assert resistors(ROOT / "benches/core.sp", "XSTRH") == [(width, pytest.approx((len(units) - below) * length))]


def test_the_cells_rz_is_a_chain_from_z_to_vss():
    lines = [line.split() for line in (ROOT / "cells/bandgap_curvature.spice").read_text().splitlines() if re.match(r"XRZ\d", line)]
    assert lines[0][1] == "Z" and lines[-1][2] == "VSS"
    assert all(first[2] == second[1] for first, second in zip(lines, lines[1:]))
