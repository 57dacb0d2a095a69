import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import core, simulate  # noqa: E402
from model.__main__ import main  # noqa: E402

CASES = Path(__file__).parent / "cases"
UNIT = 3.7e3
TEMPERATURES = np.arange(-20.0, 101.0, 1.0)
CURRENTS = np.arange(0.5e-6, 10e-6 + 1e-12, 0.05e-6)
ELECTRON_CHARGE = 1.602176634e-19


def thermal_voltage(temperature):
    return core.BOLTZMANN * (temperature + core.KELVIN) / ELECTRON_CHARGE


def line_pnp(saturation_ratio=1.0, vbe_at_zero=0.70, slope=-1.8e-3):
    """A pnp whose VBE at 1 uA falls linearly with temperature and follows VT ln(I) at each temperature."""
    vbe = vbe_at_zero + slope * TEMPERATURES[:, None] + thermal_voltage(TEMPERATURES)[:, None] * np.log(CURRENTS[None, :] / 1e-6 / saturation_ratio)
    return core.Pnp(TEMPERATURES, CURRENTS, vbe)


def design_resistors():
    return core.Resistors(7 * UNIT, 24 * UNIT, 24 * UNIT, 4 * UNIT)


# CORE WITH A KNOWN VBE LINE

def test_known_vbe_line_gives_closed_form_vref():
    # With R1 = R2 and no offset both branches carry VT ln 8 / R3, and VBG = VBE1 + (R1 + 2 R0) I.
    q1, q2, resistors = line_pnp(), line_pnp(8.0), design_resistors()
    for temperature in (-20.0, 27.0, 100.0):
        current = thermal_voltage(temperature) * math.log(8) / resistors.r3
        vbe1 = 0.70 - 1.8e-3 * temperature + thermal_voltage(temperature) * math.log(current / 1e-6)
        expected = vbe1 + (resistors.r1 + 2 * resistors.r0) * current
        solved = core.solve_core(q1, q2, resistors, 0.0, temperature)
        assert solved["i1"] == pytest.approx(current, rel=1e-6)
        assert solved["i2"] == pytest.approx(current, rel=1e-6)
        assert solved["vbg"] == pytest.approx(expected, abs=2e-6)


def test_offset_gain_matches_linearised_core():
    # Small-signal: G = (re + R + 2 R0)(1 + re / R) / R3 + (re + R + R0) / R, with re = VT / I.
    q1, q2, resistors = line_pnp(), line_pnp(8.0), design_resistors()
    temperature = 27.0
    current = thermal_voltage(temperature) * math.log(8) / resistors.r3
    re, r, r0, r3 = thermal_voltage(temperature) / current, resistors.r1, resistors.r0, resistors.r3
    expected = (re + r + 2 * r0) * (1 + re / r) / r3 + (re + r + r0) / r
    gain = core.sensitivity(lambda vos: core.solve_core(q1, q2, resistors, vos, temperature)["vbg"], 0.0, 1e-5)
    assert gain == pytest.approx(expected, rel=2e-3)
    assert gain > 0


def test_positive_offset_raises_vbg():
    q1, q2, resistors = line_pnp(), line_pnp(8.0), design_resistors()
    low = core.solve_core(q1, q2, resistors, -1e-3, 27.0)["vbg"]
    high = core.solve_core(q1, q2, resistors, 1e-3, 27.0)["vbg"]
    assert high - low == pytest.approx(2e-3 * 12.15, rel=0.02)


def test_current_outside_table_fails():
    with pytest.raises(core.ModelError, match="outside the VBE table"):
        line_pnp().vbe(20e-6, 27.0)


def test_box_tc_of_a_line():
    vref = 1.2 * (1 + 20e-6 * (TEMPERATURES - 27))
    assert core.box_tc_ppm(TEMPERATURES, vref) == pytest.approx(20.0 * 1.2 / np.mean(vref), rel=1e-9)


# WORST-ERROR PICK

def test_worst_error_same_point_in_either_order():
    temperatures = np.arange(-20.0, 101.0, 5.0)
    model = 1.23 + 1e-5 * temperatures
    macro = model + np.where(temperatures == 65.0, -1.5e-3, 2e-4 * np.sin(temperatures))
    picks = [core.worst_error(temperatures, model, temperatures, macro),
             core.worst_error(temperatures, macro, temperatures, model),
             core.worst_error(temperatures[::-1], model[::-1], temperatures, macro),
             core.worst_error(temperatures, model, temperatures[::-1], macro[::-1])]
    for error, temperature in picks:
        assert temperature == 65.0
        assert error == pytest.approx(1.5e-3, rel=1e-9)


def test_worst_error_tie_is_broken_the_same_way():
    temperatures = np.array([-20.0, 40.0, 100.0])
    first, second = np.array([1.0, 1.0, 1.0]), np.array([1.5, 1.0, 0.5])
    assert core.worst_error(temperatures, first, temperatures, second)[1] == -20.0
    assert core.worst_error(temperatures[::-1], first[::-1], temperatures[::-1], second[::-1])[1] == -20.0


def test_worst_error_needs_the_same_points():
    with pytest.raises(core.ModelError, match="same temperature points"):
        core.worst_error(np.array([0.0, 5.0]), np.ones(2), np.array([0.0, 10.0]), np.ones(2))


# NOISE

def test_filter_halves_the_power_at_its_corner():
    rd0, capacitance = 80e3, 12e-12
    corner = 1 / (2 * math.pi * rd0 * capacitance)
    assert abs(core.filter_response(corner, rd0, capacitance)) ** 2 == pytest.approx(0.5, rel=1e-12)


def test_vref_density_adds_rd0_thermal_noise():
    rd0, temperature = 80e3, 27.0
    density = core.vref_density(np.array([1e-3]), np.array([100e-9]), rd0, 12e-12, temperature)[0]
    assert density == pytest.approx(math.sqrt(100e-9**2 + 4 * core.BOLTZMANN * 300.15 * rd0), rel=1e-6)


# FILES AND RUNS

def test_missing_file_fails(tmp_path):
    with pytest.raises(core.ModelError, match="missing"):
        simulate.table(tmp_path / "pnp_q1.txt")


def test_garbled_file_fails():
    with pytest.raises(core.ModelError, match="not numbers"):
        simulate.table(CASES / "model_garbled_pnp.txt")


def test_sweep_that_does_not_repeat_fails():
    data = simulate.table(CASES / "model_short_sweep.txt")
    with pytest.raises(core.ModelError, match="does not repeat"):
        simulate.grid(data, "i-sweep", np.array([1e-6, 2e-6, 3e-6]))


def test_missing_header_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(core.ModelError, match="missing"):
        simulate.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0, "tt")


def test_header_without_mismatch_switch_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(".option seed=1\n")
    setting = simulate.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0, "tt")
    with pytest.raises(core.ModelError, match="MC_MM_SWITCH"):
        setting.mismatch_header(1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    setting = simulate.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0, "tt")
    with pytest.raises(core.ModelError, match="ngspice failed"):
        simulate.run_deck(setting, "broken", ["XU a 0 no_such_cell", *simulate.control("op", "wrdata out.txt v(a)")], ["out.txt"])


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert main(["model"]) == 1
    assert "not a signoff run" in capsys.readouterr().err


# DESIGN

def test_core_schematic_is_read():
    design = simulate.read_core(ROOT / "cells/bandgap_core.spice")
    assert design["units"] == {"r0": 7, "r1": 24, "r2": 24, "r3": 4}
    assert design["q2_units"] == 8
    assert design["pnp"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
