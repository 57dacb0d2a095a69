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
