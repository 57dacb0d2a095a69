import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
CASES = Path(__file__).parent / "cases"


def load_script(cell, folder=LAYOUT, name=None):
    """The layout script of one cell as a module, with the shared primitives beside it importable."""
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
    spec = importlib.util.spec_from_file_location(name or cell, folder / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def patched_script(tmp_path, cell, patch_name):
    """A copy of a cell's layout script with one deliberate bug from tests/cases patched in."""
    shutil.copytree(LAYOUT, tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(CASES / patch_name) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    return load_script(cell, tmp_path / "layout", cell + "_" + patch_name.replace(".", "_"))


def matched_row_faults(fingers, devices=("A", "B"), tolerance_um=1e-6):
    """Every way a row of fingers departs from a common centroid of its devices with a dummy at each end."""
    active = [finger for finger in fingers if not finger["dummy"]]
    centre = {"x": (min(finger["x0"] for finger in active) + max(finger["x1"] for finger in active)) / 2,
              "y": (min(finger["y"] for finger in active) + max(finger["y"] for finger in active)) / 2}
    faults = []

    # CENTROIDS
    counts = {}
    for device in devices:
        own = [finger for finger in active if finger["device"] == device]
        counts[device] = len(own)
        if not own:
            faults.append(f"device {device} has no fingers")
            continue
        for axis in ("x", "y"):
            centroid = sum(finger[axis] for finger in own) / len(own)
            if abs(centroid - centre[axis]) > tolerance_um:
                faults.append(f"device {device} centroid {axis} {centroid:.3f} um, row centre {centre[axis]:.3f} um")
    if len(set(counts.values())) > 1:
        faults.append(f"unequal finger counts {counts}")

    # END DUMMIES
    ordered = sorted(fingers, key=lambda finger: finger["x"])
    if not ordered[0]["dummy"]:
        faults.append("no dummy at the left end")
    if not ordered[-1]["dummy"]:
        faults.append("no dummy at the right end")
    return faults
