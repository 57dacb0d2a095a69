import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import core, simulate, trim  # noqa: E402
from model.__main__ import main  # noqa: E402
from tester import procedure  # noqa: E402

CASES = Path(__file__).parent / "cases"
UNIT = 3.7e3
TRIM_UNIT = 1.1e3
RZ = 600e3
TEMPERATURES = np.arange(-20.0, 101.0, 1.0)
CURRENTS = np.arange(0.5e-6, 12e-6 + 1e-12, 0.05e-6)
ELECTRON_CHARGE = 1.602176634e-19


def thermal_voltage(temperature):
    return core.BOLTZMANN * (temperature + core.KELVIN) / ELECTRON_CHARGE


def line_vbe(current, temperature, units=1.0):
    """VBE of a group of units that falls linearly with temperature at 1 uA a unit and follows VT ln(I) at each temperature."""
    return 0.70 - 1.8e-3 * temperature + thermal_voltage(temperature) * np.log(current / 1e-6 / units)


def line_pnp(units=1.0):
    return core.Pnp(TEMPERATURES, CURRENTS, line_vbe(CURRENTS[None, :], TEMPERATURES[:, None], units))


def ideal_curvature(gain=4 / RZ, pull=0.0):
    """A curvature cell that feeds gain VB into VE3, less pull VE3."""
    vb, ve3 = np.arange(0.5, 1.5 + 1e-9, 0.05), np.array([0.3, 0.75, 1.2])
    current = gain * vb[None, :, None] - pull * ve3[None, None, :] + 0 * TEMPERATURES[:, None, None]
    return core.Curvature(TEMPERATURES, vb, ve3, current)


def devices(curvature=None):
    """Q1 of two units, Q2 of sixteen and Q3 of one, as in the core."""
    return core.Devices(line_pnp(2.0), line_pnp(16.0), line_pnp(1.0), curvature or ideal_curvature())


def old_core_resistors():
    """No Rs and no curvature strings to speak of, which leaves the core of version 1."""
    return core.Resistors(rs=0.0, rg=1e12, r0=7 * UNIT, r1=24 * UNIT, r2=24 * UNIT, r3=4 * UNIT, rcx=1e15, rcy=1e15)


def design_resistors(rcx=16 * UNIT, rcy=16 * UNIT):
    return core.Resistors(rs=6 * UNIT, rg=88 * UNIT, r0=2 * UNIT, r1=24 * UNIT, r2=24 * UNIT, r3=4 * UNIT, rcx=rcx, rcy=rcy)


def trimmed_resistors(rcx=16 * UNIT, rcy=16 * UNIT):
    """Rs of seven units, the top two of them RT, with a string of 70 short units across RT."""
    return core.Resistors(rs=7 * UNIT, rg=88 * UNIT, r0=2 * UNIT, r1=24 * UNIT, r2=24 * UNIT, r3=4 * UNIT, rcx=rcx, rcy=rcy,
                          trim=70 * TRIM_UNIT, rt_share=2 / 7)


# CORE OF VERSION 1 AS A LIMIT

def test_known_vbe_line_gives_closed_form_vref():
    # With R1 = R2 and no offset both branches carry VT ln 8 / R3, and VBG = VBE1 + (R1 + 2 R0) I.
    resistors = old_core_resistors()
    for temperature in (-20.0, 27.0, 100.0):
        current = thermal_voltage(temperature) * math.log(8) / resistors.r3
        expected = line_vbe(current, temperature, 2.0) + (resistors.r1 + 2 * resistors.r0) * current
        solved = core.solve_core(devices(), resistors, 0.0, temperature)
        assert solved["i1"] == pytest.approx(current, rel=1e-6)
        assert solved["i2"] == pytest.approx(current, rel=1e-6)
        assert solved["vbg"] == pytest.approx(expected, abs=2e-6)


def test_offset_gain_matches_linearised_core():
    # Small-signal: G = (re + R + 2 R0)(1 + re / R) / R3 + (re + R + R0) / R, with re = VT / I.
    resistors, temperature = old_core_resistors(), 27.0
    current = thermal_voltage(temperature) * math.log(8) / resistors.r3
    re, r, r0, r3 = thermal_voltage(temperature) / current, resistors.r1, resistors.r0, resistors.r3
    expected = (re + r + 2 * r0) * (1 + re / r) / r3 + (re + r + r0) / r
    gain = core.sensitivity(lambda vos: core.solve_core(devices(), resistors, vos, temperature)["vbg"], 0.0, 1e-5)
    assert gain == pytest.approx(expected, rel=2e-3)
    assert gain > 0


def test_positive_offset_raises_vbg():
    resistors = old_core_resistors()
    low = core.solve_core(devices(), resistors, -1e-3, 27.0)["vbg"]
    high = core.solve_core(devices(), resistors, 1e-3, 27.0)["vbg"]
    assert high - low == pytest.approx(2e-3 * 12.15, rel=0.02)


# OUTPUT SCALING AND CURVATURE

def test_rs_rg_scale_the_old_core():
    # With RCX and RCY open, VB is the old core's VBG and VBG = VB (1 + Rs/Rg) + 2 I Rs.
    resistors = design_resistors(rcx=1e15, rcy=1e15)
    for temperature in (-20.0, 27.0, 100.0):
        current = thermal_voltage(temperature) * math.log(8) / resistors.r3
        vb = line_vbe(current, temperature, 2.0) + (resistors.r1 + 2 * resistors.r0) * current
        solved = core.solve_core(devices(), resistors, 0.0, temperature)
        assert solved["vb"] == pytest.approx(vb, abs=2e-6)
        assert solved["vbg"] == pytest.approx(vb * (1 + resistors.rs / resistors.rg) + 2 * current * resistors.rs, abs=2e-6)


def test_offset_gain_with_output_scaling():
    # G = (1 + Rs/Rg) G1 + Rs d(I1 + I2)/dVos, with G1 the old core's gain and d(I1 + I2)/dVos = 2 (1 + re/R) / R3 + 1/R.
    resistors, temperature = design_resistors(rcx=1e15, rcy=1e15), 27.0
    current = thermal_voltage(temperature) * math.log(8) / resistors.r3
    re, r, r0, r3, rs, rg = thermal_voltage(temperature) / current, resistors.r1, resistors.r0, resistors.r3, resistors.rs, resistors.rg
    old_gain = (re + r + 2 * r0) * (1 + re / r) / r3 + (re + r + r0) / r
    expected = (1 + rs / rg) * old_gain + rs * (2 * (1 + re / r) / r3 + 1 / r)
    gain = core.sensitivity(lambda vos: core.solve_core(devices(), resistors, vos, temperature)["vbg"], 0.0, 1e-5)
    assert gain == pytest.approx(expected, rel=2e-3)


def test_curvature_branch_matches_closed_form():
    # With R1 = R2, RCX = RCY = RC and no offset, VX = VY and both strings carry the same IC, so both pnp currents
    # are I = VT ln 8 / R3. With I3 = k VB, Q3 carries P + (VX - VE3)/Req, where P = k (VX + I Rsum), Rsum = R1 + 2 R0
    # and 1/Req = (k Rsum + 2)/RC. Equal to Q3's exponential, that gives VE3 = c - VT W(Req IS3 exp(c/VT) / VT),
    # with c = VX + P Req and W the Lambert function.
    resistors, gain = design_resistors(), 4 / RZ
    rc, rsum = resistors.rcx, resistors.r1 + 2 * resistors.r0
    for temperature in (-20.0, 27.0, 100.0):
        vt = thermal_voltage(temperature)
        current = vt * math.log(8) / resistors.r3
        vx = line_vbe(current, temperature, 2.0)
        p, req = gain * (vx + current * rsum), rc / (gain * rsum + 2)
        c = vx + p * req
        saturation = 1e-6 * math.exp(-line_vbe(1e-6, temperature) / vt)
        ve3 = c - vt * lambertw(req * saturation * math.exp(c / vt) / vt).real
        ic = (vx - ve3) / rc
        vb = vx + (current + ic) * rsum
        vbg = vb * (1 + resistors.rs / resistors.rg) + 2 * (current + ic) * resistors.rs
        solved = core.solve_core(devices(ideal_curvature(gain)), resistors, 0.0, temperature)
        assert solved["iq1"] == pytest.approx(current, rel=1e-6)
        assert solved["iq2"] == pytest.approx(current, rel=1e-6)
        assert solved["ve3"] == pytest.approx(ve3, abs=1e-9)
        assert solved["i3"] == pytest.approx(gain * vb, rel=1e-6)
        assert solved["vbg"] == pytest.approx(vbg, abs=1e-8)
        assert ic < 0  # VE3 sits above VBE1, so the strings feed the branches


def test_solution_meets_every_node():
    resistors, temperature = design_resistors(rcx=14 * UNIT, rcy=19 * UNIT), 60.0
    solved = core.solve_core(devices(ideal_curvature(pull=2e-9)), resistors, 0.4e-3, temperature)
    assert solved["vy"] - solved["vbe1"] == pytest.approx(0.4e-3, abs=1e-12)
    assert solved["vbe1"] == pytest.approx(line_vbe(solved["iq1"], temperature, 2.0), abs=1e-9)
    assert solved["vr3"] == pytest.approx(line_vbe(solved["iq2"], temperature, 16.0), abs=1e-9)
    assert solved["ve3"] == pytest.approx(line_vbe(solved["iq3"], temperature), abs=1e-9)
    assert solved["iq3"] == pytest.approx(solved["i3"] + solved["icx"] + solved["icy"], rel=1e-12)
    assert solved["vbe1"] + solved["i1"] * resistors.r1 == pytest.approx(solved["vy"] + solved["i2"] * resistors.r2, abs=1e-9)
    irs = solved["i1"] + solved["i2"] + solved["vb"] / resistors.rg
    assert solved["vbg"] - solved["vb"] == pytest.approx(resistors.rs * irs, rel=1e-9)


def test_current_outside_table_fails():
    with pytest.raises(core.ModelError, match="outside the VBE table"):
        line_pnp().vbe(20e-6, 27.0)


def test_pnp_current_inverts_vbe():
    pnp = line_pnp(16.0)
    for temperature in (-20.0, 27.0, 64.5):
        assert pnp.current(pnp.vbe(3.3e-6, temperature), temperature) == pytest.approx(3.3e-6, rel=1e-12)


def test_curvature_table_is_read_between_its_points():
    curvature = ideal_curvature(gain=6e-6, pull=3e-9)
    assert curvature.current(1.0234, 0.6543, 27.0) == pytest.approx(6e-6 * 1.0234 - 3e-9 * 0.6543, rel=1e-12)
    with pytest.raises(core.ModelError, match="outside the I3 table"):
        curvature.current(1.6, 0.7, 27.0)


def test_box_tc_of_a_line():
    vref = 1.2 * (1 + 20e-6 * (TEMPERATURES - 27))
    assert core.box_tc_ppm(TEMPERATURES, vref) == pytest.approx(20.0 * 1.2 / np.mean(vref), rel=1e-9)


# STRING SPREAD

def test_string_of_like_units_varies_as_one_over_root_n():
    assert core.string_sigma([(16, UNIT, 0.01)]) == pytest.approx(0.01 / 4, rel=1e-12)


def test_string_of_two_types_weights_each_by_its_share():
    # One unit of each type: sqrt((3.7k 1%)^2 + (1.2k 4%)^2) / 4.9k.
    expected = math.hypot(3.7e3 * 0.01, 1.2e3 * 0.04) / 4.9e3
    assert core.string_sigma([(1, 3.7e3, 0.01), (1, 1.2e3, 0.04)]) == pytest.approx(expected, rel=1e-12)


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


# TRIM

def test_rt_loaded_by_the_string_by_hand():
    # RT = 2/7 of 25.9k = 7.4k, the string 70 x 1.1k = 77k, so RT' = 7.4k x 77k / 84.4k = 6751.18 ohms.
    resistors = trimmed_resistors()
    assert resistors.rt == pytest.approx(7.4e3, rel=1e-12)
    assert resistors.rt_loaded == pytest.approx(6751.18, abs=0.01)
    assert design_resistors().rt_loaded == 0.0


def test_tap_vref_by_hand():
    # RTL at 1.2 V and VBG at 1.27 V: code 0 takes node 38 of 70, so VREF = 1.2 + 0.07 x 38/70 = 1.238 V.
    point = {"vrtl": 1.2, "vbg": 1.27}
    fractions = core.tap_fractions(np.ones(70), 6, 69)
    assert len(fractions) == 64
    assert core.tap_vref(point, fractions[0 - procedure.CODE_MIN]) == pytest.approx(1.238, abs=1e-12)
    assert core.tap_vref(point, fractions[0]) == pytest.approx(1.206, abs=1e-12)
    assert core.tap_vref(point, fractions[-1]) == pytest.approx(1.269, abs=1e-12)


def test_tap_fractions_of_unequal_units():
    assert list(core.tap_fractions(np.array([1.0, 2.0, 3.0, 4.0]), 1, 3)) == pytest.approx([0.1, 0.3, 0.6], abs=1e-15)


def test_trimmed_core_matches_closed_form():
    # With RCX and RCY open, VB and I are the old core's, IRS = 2 I + VB/Rg, VRTL = VB + 5 units IRS,
    # VBG = VRTL + RT' IRS, and the code-0 tap sits 38/70 of RT' IRS above VRTL.
    resistors = trimmed_resistors(rcx=1e15, rcy=1e15)
    for temperature in (-20.0, 27.0, 100.0):
        current = thermal_voltage(temperature) * math.log(8) / resistors.r3
        vb = line_vbe(current, temperature, 2.0) + (resistors.r1 + 2 * resistors.r0) * current
        irs = 2 * current + vb / resistors.rg
        solved = core.solve_core(devices(), resistors, 0.0, temperature)
        assert solved["vrtl"] == pytest.approx(vb + 5 * UNIT * irs, abs=2e-6)
        assert solved["vbg"] == pytest.approx(vb + (5 * UNIT + 6751.18) * irs, abs=2e-6)
        assert core.tap_vref(solved, 38 / 70) == pytest.approx(vb + (5 * UNIT + 6751.18 * 38 / 70) * irs, abs=2e-6)


def test_rs_scales_rt_with_it():
    scaled = trimmed_resistors().scaled(rs=1.1, trim=0.9)
    assert scaled.rt == pytest.approx(1.1 * 7.4e3, rel=1e-12)
    assert scaled.trim == pytest.approx(0.9 * 77e3, rel=1e-12)


def test_tap_share_sigma_of_equal_units():
    # 38 units below and 32 above, each 1%: (38/70)(32/70) sqrt(0.01^2/38 + 0.01^2/32).
    expected = 38 * 32 / 70**2 * math.sqrt(0.01**2 / 38 + 0.01**2 / 32)
    assert core.tap_sigma([(38, TRIM_UNIT, 0.01)], [(32, TRIM_UNIT, 0.01)]) == pytest.approx(expected, rel=1e-12)


def line_die(slope_at_code0, path=0.0):
    """A die whose VREF is straight in temperature, with a step of 1 mV whose chord slope is exactly SLOPE_PER_STEP.

    D = VBG - VRTL = 70 mV (1 + alpha (T - 27)), alpha = 70 SLOPE_PER_STEP / 70 mV, and VRTL is chosen so that the
    code-0 tap has the slope asked for. VBE1 - VBE2 on ATEST lies on the tester's thermometer line, PATH of it
    being the test mux's error on VBE1.
    """
    alpha = 70 * procedure.SLOPE_PER_STEP / 0.07
    beta = slope_at_code0 - 38 / 70 * 0.07 * alpha
    temperatures = trim.temperatures_needed(np.arange(-20.0, 101.0, 5.0))
    thermometer = procedure.THERMOMETER_GAIN * (temperatures + core.KELVIN) + procedure.THERMOMETER_OFFSET
    points = [{"vrtl": 1.2 + beta * (t - 27), "vbg": 1.2 + beta * (t - 27) + 0.07 * (1 + alpha * (t - 27)),
               "vr3": 0.65, "vbe1": 0.65 + delta} for t, delta in zip(temperatures, thermometer - path)]
    atest = {"temperature": temperatures, "vbe1": np.full(len(temperatures), path), "vr3": np.zeros(len(temperatures))}
    return trim.Die(temperatures, points, core.tap_fractions(np.ones(70), 6, 69), atest)


def test_procedure_on_a_straight_die_finds_its_code():
    # Five steps short of the target: every start and error pattern lands on code +5, within a third of a step.
    # The errors of 20 uV move VBE1 - VBE2 by 40 uV, which reads as 40 uV / 182.68 uV/K = 0.2190 C.
    die = line_die(procedure.TARGET_SLOPE - 5 * procedure.SLOPE_PER_STEP, path=0.3e-3)
    sweep = np.arange(-20.0, 101.0, 5.0)
    outcomes = trim.trim_die(die, sweep)
    assert sorted(outcomes) == [(start, pattern) for start in (-12, 0, 12) for pattern in "ab"]
    assert {outcome["trim"].code for outcome in outcomes.values()} == {5}
    for (_, pattern), outcome in outcomes.items():
        shift = 0.2190 * trim.ERROR_PATTERNS[pattern][1]
        assert outcome["trim"].temperatures == pytest.approx((27.0 + shift, 90.0 - shift), abs=1e-4)
    vref = die.curve(sweep, 5)
    assert (vref[-1] - vref[0]) / 120 == pytest.approx(procedure.TARGET_SLOPE, abs=1e-12)
    row = trim.summary(die, sweep)
    assert row["code"] == row["code_low"] == row["code_high"] == 5 and row["clamped"] == 0
    assert row["tc_trimmed_ppm"] == pytest.approx(abs(procedure.TARGET_SLOPE) * 120 / (np.mean(vref) * 120) * 1e6, rel=1e-9)


def test_procedure_clamps_a_die_beyond_the_range():
    die = line_die(procedure.TARGET_SLOPE - 40 * procedure.SLOPE_PER_STEP)
    row = trim.summary(die, np.arange(-20.0, 101.0, 5.0))
    assert row["code"] == procedure.CODE_MAX and row["clamped"] == 6 and trim.near_end(row)


def test_curve_draws_have_the_copies_covariance():
    # Two copies, (1, 1) and (-1, -1) about their mean: every draw is a multiple of (1, 1) with variance 2.
    deviations = np.array([[1.0, 1.0], [-1.0, -1.0]])
    rng = np.random.default_rng(5)
    draws = np.array([trim.curve_draw(rng, deviations) for _ in range(20000)])
    assert np.all(draws[:, 0] == draws[:, 1])
    assert np.var(draws[:, 0]) == pytest.approx(2.0, rel=0.05)


def test_die_needs_a_tap_for_each_code():
    with pytest.raises(core.ModelError, match="one tap for each code"):
        trim.Die([27.0], [{"vrtl": 1.2, "vbg": 1.27}], np.linspace(0.1, 0.9, 10))


def fixed_nominal(design):
    """The model's nominal parts with test devices, fixed unit values and no offset."""
    units = {kind: TRIM_UNIT if "l=3.8" in kind[1] else UNIT for kind in simulate.resistor_kinds(design)}
    return {"design": design, "devices": devices(), "units_at": lambda temperature: units, "vos_at": lambda temperature: 0.0}


def test_drawn_die_without_mismatch_is_the_nominal_one():
    design = {**simulate.read_core(ROOT / "cells/bandgap_core.spice"), "trim": simulate.read_trim(ROOT / "cells/bandgap_trim.spice")}
    nominal = fixed_nominal(design)
    sweep = np.array([-20.0, 90.0])
    temperatures = trim.temperatures_needed(sweep)
    spread = {"temperature": temperatures, **{name: np.zeros((5, len(temperatures))) for name in ("offset", "i3", "q1", "q2", "q3")},
              "resistor_unit": dict.fromkeys(simulate.resistor_kinds(design), 0.0)}
    die = trim.draw_die(np.random.default_rng(1), nominal, spread, sweep)
    counts = {name: sum(string.values()) for name, string in design["strings"].items()}
    resistors = core.Resistors(**{name: count * UNIT for name, count in counts.items()}, trim=70 * TRIM_UNIT, rt_share=2 / 7)
    for temperature in (27.0, 90.0):
        expected = core.tap_vref(core.solve_core(devices(), resistors, 0.0, temperature), 38 / 70)
        assert die.vref(temperature, 0) == pytest.approx(expected, abs=1e-9)


def test_draws_repeat_with_their_seed():
    design = {**simulate.read_core(ROOT / "cells/bandgap_core.spice"), "trim": simulate.read_trim(ROOT / "cells/bandgap_trim.spice")}
    nominal = fixed_nominal(design)
    sweep = np.array([90.0])
    temperatures = trim.temperatures_needed(sweep)
    copies = np.random.default_rng(3).standard_normal((5, len(temperatures)))
    spread = {"temperature": temperatures, "offset": 4e-4 * copies, "i3": 5e-8 * copies, "q1": 5e-4 * copies, "q2": 2e-4 * copies,
              "q3": 7e-4 * copies, "resistor_unit": dict.fromkeys(simulate.resistor_kinds(design), 0.01)}
    first, second, other = (trim.draw_die(np.random.default_rng(seed), nominal, spread, sweep) for seed in (7, 7, 8))
    assert first.vref(27.0, 0) == second.vref(27.0, 0)
    assert abs(first.vref(27.0, 0) - other.vref(27.0, 0)) > 1e-5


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
    counts = {name: sum(string.values()) for name, string in design["strings"].items()}
    assert counts == {"rs": 7, "rg": 88, "r0": 2, "r1": 24, "r2": 24, "r3": 4, "rcx": 16, "rcy": 16}
    assert design["rt"] == {("sky130_fd_pr__res_high_po", "w=1.41 l=15"): 2}
    assert design["pnp_units"] == {"q1": 2, "q2": 16, "q3": 1}
    assert design["pnp"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def test_core_with_two_resistor_types_is_read():
    design = simulate.read_core(CASES / "model_core.spice")
    high, diffusion = ("sky130_fd_pr__res_high_po", "w=1.41 l=15"), ("sky130_fd_pr__res_generic_nd", "w=1 l=10")
    assert design["strings"]["r0"] == {high: 1, diffusion: 1}
    assert design["strings"]["rs"] == {high: 2}
    assert design["rt"] == {high: 1}
    assert design["strings"]["rg"] == {high: 3}
    assert design["strings"]["rcx"] == design["strings"]["rcy"] == {high: 2}
    assert design["pnp_units"] == {"q1": 2, "q2": 4, "q3": 1}
    assert simulate.resistor_kinds({**design, "trim": {"units": []}}) == [diffusion, high]


def test_string_on_the_wrong_node_fails(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text((CASES / "model_core.spice").read_text().replace("XR301 VY    VR3", "XR301 VY    VBE1"))
    with pytest.raises(core.ModelError, match="no string from VY to VR3"):
        simulate.read_core(schematic)


def test_rs_without_rtl_fails(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text((CASES / "model_core.spice").read_text().replace("RTL   ", "s1    "))
    with pytest.raises(core.ModelError, match="no string from VBG to RTL"):
        simulate.read_core(schematic)


def test_trim_string_is_read():
    string = simulate.read_trim(ROOT / "cells/bandgap_trim.spice")
    assert string["units"] == [("sky130_fd_pr__res_high_po", "w=1.41 l=3.8")] * 70
    assert string["taps"] == (6, 69)
    assert string["nodes"][0] == "RTL" and string["nodes"][-1] == "VBG"
    assert string["nodes"][38] == "n38"


def test_trim_string_out_of_order_is_read():
    string = simulate.read_trim(CASES / "model_trim.spice", codes=4)
    assert [line[0] for line in string["lines"]] == ["XRT01", "XRT02", "XRT03", "XRT04", "XRT05", "XRT06"]
    assert string["nodes"] == ["RTL", "n1", "n2", "n3", "n4", "n5", "VBG"]
    assert string["taps"] == (2, 5)


def test_trim_string_with_a_tap_per_code_missing_fails():
    with pytest.raises(core.ModelError, match="not a run of 64"):
        simulate.read_trim(CASES / "model_trim.spice")


def test_trim_string_with_a_gap_in_its_taps_fails(tmp_path):
    netlist = tmp_path / "trim.spice"
    netlist.write_text((CASES / "model_trim.spice").read_text().replace("XM0_0 n2 n3", "XM0_0 n1 n3"))
    with pytest.raises(core.ModelError, match="not a run of 4"):
        simulate.read_trim(netlist, codes=4)


def test_trim_string_off_its_ends_fails(tmp_path):
    netlist = tmp_path / "trim.spice"
    netlist.write_text((CASES / "model_trim.spice").read_text().replace("XRT06 VBG   n5", "XRT06 VDD   n5"))
    with pytest.raises(core.ModelError, match="from RTL to VBG"):
        simulate.read_trim(netlist, codes=4)


def renumbered(text):
    """The core as Magic extracts it: devices numbered, inner nets renamed, and resistors as the fixed-width variant."""
    inner = {}
    lines = []
    for index, line in enumerate(text.split("\n")):
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            nodes = [inner.setdefault(node, f"net_{len(inner)}") if node not in simulate.CORE_PORTS else node for node in words[1:4]]
            device = words[4].replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_high_po_1p41")
            size = [word for word in words[5:] if not word.startswith("w=")] if "res_high_po" in words[4] else words[5:]
            line = " ".join([f"X{index}", *nodes, device, *size])
        lines.append(line)
    return "\n".join(lines)


def test_core_strings_are_found_by_topology(tmp_path):
    schematic = simulate.read_chains(ROOT / "cells/bandgap_core.spice")["pieces"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the cells\n" + renumbered((ROOT / "cells/bandgap_core.spice").read_text()))
    drawn = simulate.read_chains(netlist)
    expected = {"rt": 2, "rs_lower": 5, "rg": 88, "r0": 2, "r1": 24, "r2": 24, "r3": 4, "rcx": 16, "rcy": 16}
    assert {name: len(units) for name, (_, _, units) in schematic.items()} == expected
    assert {name: len(units) for name, (_, _, units) in drawn["pieces"].items()} == expected
    assert drawn["node_a"].startswith("NET_")
    for name, (start, end, units) in drawn["pieces"].items():
        assert {start, end} == {drawn["node_a"] if node == "A" else node for node in simulate.CHAIN_ENDS[name]}
        assert simulate.body_current("xcore", units[0]).endswith(".x0.rbody[i]")


def test_node_vectors_of_the_body():
    assert simulate.node_vector("tap") == "v(xdut.xbody.tap)"
    assert simulate.node_vector("vbg") == "v(xdut.vbg)"
    assert simulate.node_vector("vss") == "0"


def write_sample(run, bench, seed, text):
    folder = run / "spec" / bench / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_codes_are_compared_seed_by_seed(tmp_path, capsys):
    from model import compare
    for seed, (model_code, bench_code) in enumerate([(3, 3), (-2, -1), (0, 0)], start=1):
        write_sample(tmp_path / "model", "model", seed, f"code_chosen = {model_code}\ntc_trimmed_ppm = 6.5\n")
        write_sample(tmp_path / "bench", "trim", seed, f"code_chosen = {bench_code}\ntc_trimmed_ppm = 6.25\n")
    write_sample(tmp_path / "model", "model", 4, "code_chosen = 7\n")
    assert compare.main(["compare", str(tmp_path / "model"), str(tmp_path / "bench")]) == 0
    printed = capsys.readouterr().out
    assert "code_chosen against code_chosen: equal on 2 of 3 seeds, largest difference 1" in printed
    assert "differing seeds: 2" in printed
    assert "tc_trimmed_ppm against tc_trimmed_ppm: largest difference 0.25 over 3 seeds" in printed
