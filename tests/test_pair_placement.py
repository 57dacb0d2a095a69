import pytest

from layout_script import ROOT, load_script, matched_row_faults, patched_script

SCHEMATIC = ROOT / "cells" / "bandgap_pair.spice"


def placement_faults(placement):
    """Every way the pair's placement departs from a common centroid with end dummies."""
    return matched_row_faults(placement["fingers"])


def test_pair_is_common_centroid_with_end_dummies():
    layout = load_script("bandgap_pair")
    assert placement_faults(layout.pair_placement()) == []


def test_fingers_are_equal():
    fingers = load_script("bandgap_pair").pair_placement()["fingers"]
    assert len({round(finger["x1"] - finger["x0"], 6) for finger in fingers}) == 1


def test_eight_fingers_a_device():
    fingers = load_script("bandgap_pair").pair_placement()["fingers"]
    assert [sum(finger["device"] == device for finger in fingers) for device in "AB"] == [8, 8]


def schematic_devices():
    """Drain, source and sizes of every device line in the pair's schematic."""
    devices = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = {key: float(value) for key, value in (field.split("=") for field in fields[6:])}
            devices.append({"drain": fields[1], "source": fields[3], **sizes})
    return devices


def test_schematic_follows_the_drawing():
    layout = load_script("bandgap_pair")
    placement = layout.pair_placement()
    devices = schematic_devices()
    for letter, drain, source in (("A", "D1", "TAIL"), ("B", "D2", "TAIL"), ("X", "VSS", "VSS")):
        fingers = [finger for finger in placement["fingers"] if finger["device"] == letter]
        lines = [device for device in devices if device["drain"] == drain and device["source"] == source]
        assert len(lines) == len(fingers)
        assert all(device["w"] == layout.FINGER_W and device["l"] == layout.GATE_L for device in lines)

        # Junctions: the strips of the device's own units, shared out among its lines.
        strips = [strip for strip in placement["strips"] if layout.ROW[strip["unit"]] == letter]
        checks = [(("ad", "as"), {drain, source})]
        if drain != source:
            checks += [(("ad",), {drain}), (("as",), {source})]
        for keys, nets in checks:
            widths = [strip["x1"] - strip["x0"] for strip in strips if strip["net"] in nets]
            perimeters = ["p" + key[1] for key in keys]
            assert sum(device[key] for device in lines for key in keys) == pytest.approx(sum(widths) * layout.FINGER_W)
            assert sum(device[key] for device in lines for key in perimeters) == pytest.approx(
                sum(2 * (width + layout.FINGER_W) for width in widths))


def test_aabb_copy_is_caught(tmp_path):
    faults = placement_faults(patched_script(tmp_path, "bandgap_pair", "pair_aabb.patch").pair_placement())
    assert any("device A centroid x" in fault for fault in faults)
    assert any("device B centroid x" in fault for fault in faults)
