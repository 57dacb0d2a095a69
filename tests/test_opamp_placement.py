import pytest

from layout_script import ROOT, load_script, matched_row_faults, patched_script

SCHEMATIC = ROOT / "cells" / "bandgap_opamp.spice"
LONGEST_RUN = 2                 # ABBA: two fingers of one device share a drain


def load_faults(fingers):
    """Every way the mirror load departs from interdigitated fingers on a common centroid with end dummies."""
    faults = matched_row_faults(fingers)
    order = "".join(finger["device"] for finger in sorted(fingers, key=lambda finger: finger["x"]) if not finger["dummy"])
    for device in ("A", "B"):
        if device * (LONGEST_RUN + 1) in order:
            faults.append(f"device {device} has a run of more than {LONGEST_RUN} fingers in {order}")
    return faults


def schematic_lines(prefix):
    lines = [line.split() for line in SCHEMATIC.read_text().splitlines() if line.startswith(prefix)]
    return [{key: float(value) for key, value in (field.split("=") for field in fields[6:] if "=" in field)}
            for fields in lines]


def test_load_is_interdigitated_on_a_common_centroid_with_end_dummies():
    assert load_faults(load_script("bandgap_opamp").load_placement()) == []


def test_load_fingers_are_equal():
    fingers = load_script("bandgap_opamp").load_placement()
    assert len({round(finger["x1"] - finger["x0"], 6) for finger in fingers}) == 1
    assert len({round(finger["y"], 6) for finger in fingers}) == 1


def test_schematic_follows_the_load():
    layout = load_script("bandgap_opamp")
    fingers = layout.load_placement()
    widths = {letters: width for letters, width in layout.LOAD_ISLANDS}
    for device, prefix in (("A", "XML1 "), ("B", "XML2 ")):
        own = [finger for finger in fingers if finger["device"] == device]
        drawn = sum(2 * finger["y"] for finger in own)
        (line,) = schematic_lines(prefix)
        assert drawn == pytest.approx(line["w"])
        assert all(finger["x1"] - finger["x0"] == pytest.approx(line["l"]) for finger in own)
    dummies = [finger for finger in fingers if finger["dummy"]]
    assert len(schematic_lines("XMLD")) == len(dummies)
    assert all(line["w"] == widths["X"] for line in schematic_lines("XMLD"))


def test_nbias_row_has_end_dummies_and_every_unit():
    row = load_script("bandgap_opamp").NBIAS_ROW
    assert row[0] == row[-1] == "X"
    assert [row.count(letter) for letter in "TSB"] == [6, 6, 1]
    assert row == row[::-1]
    assert len(schematic_lines("XMND")) == row.count("X")


def test_unmatched_copy_is_caught(tmp_path):
    faults = load_faults(patched_script(tmp_path, "bandgap_opamp", "opamp_load_unmatched.patch").load_placement())
    assert any("device A centroid x" in fault for fault in faults)
    assert any("device B centroid x" in fault for fault in faults)
    assert any("run of more than" in fault for fault in faults)
