import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bandgap_layout.py"
CASES = Path(__file__).parent / "cases"


def load_script(path=SCRIPT, name="bandgap_layout"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def patched_script(tmp_path, patch_name):
    """A copy of the layout script with one deliberate bug from tests/cases patched in."""
    copy = tmp_path / "layout" / "bandgap_layout.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    with open(CASES / patch_name) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    return load_script(copy, "bandgap_layout_" + patch_name.replace(".", "_"))
