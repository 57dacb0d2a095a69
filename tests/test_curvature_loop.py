import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import curvature_loop  # noqa: E402
from model import simulate  # noqa: E402
from model.core import ModelError  # noqa: E402


def setting_on(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    return simulate.Setting(folder, header, netlist, 1.8, 27.0, "tt")


def cut_lines(path):
    return [line for line in path.read_text().splitlines() if " go_gates " in f" {line} "]


def test_the_cell_is_cut_at_its_five_unit_gates(tmp_path):
    opened = curvature_loop.open_cell(setting_on(tmp_path, ROOT / "cells/bandgap_curvature.spice"))
    gates = [line.split()[0] for line in cut_lines(opened)]
    assert sorted(gates) == ["ILOOP", "VLOOP", "XMC1", "XMC2", "XMC3", "XMC4", "XMP"]
    assert opened.read_text().splitlines()[-1] == f".include {ROOT / 'cells/bandgap_curvature.spice'}"


def test_an_extracted_cell_with_its_own_net_names_is_cut_alike(tmp_path):
    # Magic names the nets in lower case and numbers the devices.
    text = (ROOT / "cells/bandgap_curvature.spice").read_text()
    lowered = re.sub(r"\b(GO|MPD|MCD|KG|DA|Z|TAIL)\b", lambda match: match.group(1).lower(), text)
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(lowered)
    assert len(cut_lines(curvature_loop.open_cell(setting_on(tmp_path, netlist)))) == 7


def test_a_cell_with_a_unit_missing_is_refused(tmp_path):
    netlist = tmp_path / "four_units.spice"
    netlist.write_text(re.sub(r"(?m)^XMC4 .*\n", "", (ROOT / "cells/bandgap_curvature.spice").read_text()))
    with pytest.raises(ModelError, match="4 devices"):
        curvature_loop.open_cell(setting_on(tmp_path, netlist))


def test_a_netlist_without_the_cell_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no subcircuit"):
        curvature_loop.open_cell(setting_on(tmp_path, ROOT / "cells/bandgap_filter.spice"))


def test_the_bench_outside_a_signoff_run_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert simulate.command_bench("curvature_loop", curvature_loop.curvature_loop) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
