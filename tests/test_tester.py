import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tester import procedure  # noqa: E402
from tester.procedure import CODE_MAX, CODE_MIN, SLOPE_PER_STEP, Insertion, ProcedureError, trim_code  # noqa: E402

STEP_MV = 0.917   # level moved by one code step at 27 C
VREF_27C = 1.2333


# SYNTHETIC DIE

def vbe1(t):
    return 0.650 - 2.0e-3 * (t - 27.0)


def vbe2(t):
    """The 8x emitter, the thermometer's difference below VBE1 at the die temperature."""
    return vbe1(t) - (procedure.THERMOMETER_GAIN * (t + procedure.KELVIN) + procedure.THERMOMETER_OFFSET)


def nominal(t):
    """The nominal curve: a parabola whose chord from 27 to 90 C is the target slope, with the target's curvature."""
    low, high = procedure.TARGET_SPAN
    linear = procedure.TARGET_SLOPE - procedure.TARGET_CURVATURE * (low + high)
    return VREF_27C + linear * (t - 27.0) + procedure.TARGET_CURVATURE * (t * t - 27.0 * 27.0)


def line(t):
    return VREF_27C + procedure.TARGET_SLOPE * (t - 27.0)


def die(best_code, code_in_force, curve=nominal):
    """VREF of a die whose best code is best_code, read with code_in_force on TRIM."""
    tilt = (code_in_force - best_code) * SLOPE_PER_STEP

    def vref(t):
        return curve(t) + tilt * (t - 27.0) + code_in_force * STEP_MV * 1e-3

    return vref


def insertion(vref, t):
    return Insertion(vref(t), vbe1(t), vbe2(t))


def code_of(vref, code_in_force=0, temperatures=(27.0, 90.0)):
    cold, hot = temperatures
    return trim_code(insertion(vref, cold), insertion(vref, hot), code_in_force)


# KNOWN ANSWERS

def test_readings_give_the_die_temperatures():
    trim = code_of(nominal)
    assert trim.temperatures == pytest.approx((27.0, 90.0), abs=1e-9)
    assert trim.target == pytest.approx(procedure.TARGET_SLOPE, abs=1e-12)


@pytest.mark.parametrize("curve", [line, nominal])
@pytest.mark.parametrize("best_code", [-20, -3, 0, 1, 17])
def test_a_known_tilt_gives_its_code(curve, best_code):
    trim = code_of(die(best_code, 0, curve))
    assert (trim.code, trim.clamped, trim.wanted) == (best_code, False, best_code)


# The target's curvature term must hold the code when the insertions are not at 27 and 90 C.
@pytest.mark.parametrize("temperatures", [(25.0, 85.0), (35.0, 100.0), (20.0, 70.0)])
def test_the_nominal_curve_gives_its_code_at_other_insertions(temperatures):
    trim = code_of(die(5, 0), temperatures=temperatures)
    assert trim.code == 5
    assert trim.temperatures == pytest.approx(temperatures, abs=1e-9)


def test_hot_first_gives_the_same_code():
    vref = die(7, 0)
    cold_first = trim_code(insertion(vref, 27.0), insertion(vref, 90.0), 0)
    hot_first = trim_code(insertion(vref, 90.0), insertion(vref, 27.0), 0)
    assert hot_first == cold_first
    assert hot_first.code == 7


@pytest.mark.parametrize("best_code", [-9, 0, 4])
@pytest.mark.parametrize("code_in_force", [-12, 0, 12, CODE_MIN, CODE_MAX])
def test_another_code_in_force_gives_the_same_code(best_code, code_in_force):
    trim = code_of(die(best_code, code_in_force), code_in_force)
    assert trim.code == best_code


@pytest.mark.parametrize("error_steps, shift", [(1, -1), (-1, 1)])
def test_a_slope_error_of_one_step_moves_the_code_by_one(error_steps, shift):
    vref = die(3, 0)

    def read_with_error(t):
        return vref(t) + error_steps * SLOPE_PER_STEP * (t - 27.0)

    assert code_of(vref).code == 3
    assert code_of(read_with_error).code == 3 + shift


# CLAMPING

@pytest.mark.parametrize("best_code, end", [(40, CODE_MAX), (-45, CODE_MIN)])
def test_a_tilt_beyond_the_range_clamps(best_code, end):
    trim = code_of(die(best_code, 0))
    assert trim.clamped
    assert trim.code == end
    assert trim.wanted == best_code


@pytest.mark.parametrize("best_code", [CODE_MIN, CODE_MAX])
def test_the_end_codes_do_not_clamp(best_code):
    trim = code_of(die(best_code, 0))
    assert (trim.code, trim.clamped) == (best_code, False)


# BAD READINGS

def good():
    return insertion(nominal, 27.0), insertion(nominal, 90.0)


@pytest.mark.parametrize("name", ["vref", "vbe1", "vbe2"])
@pytest.mark.parametrize("value, words", [(None, "is missing"), ("1.2333", "is not a number"), (math.nan, "is not a number"),
                                          (math.inf, "is not a number"), (True, "is not a number")])
def test_a_bad_reading_is_refused(name, value, words):
    cold, hot = good()
    readings = {field: getattr(hot, field) for field in ("vref", "vbe1", "vbe2")} | {name: value}
    with pytest.raises(ProcedureError, match=f"the {name} reading {words}"):
        trim_code(cold, Insertion(**readings), 0)


def test_a_missing_field_is_refused():
    class TwoReadings:
        vref, vbe1 = 1.2333, 0.650

    with pytest.raises(ProcedureError, match="the vbe2 reading is missing"):
        trim_code(good()[0], TwoReadings(), 0)


@pytest.mark.parametrize("hot", [45.0, 46.9, 27.0])
def test_insertions_closer_than_20_c_are_refused(hot):
    with pytest.raises(ProcedureError, match="apart, and must be at least 20 C"):
        trim_code(insertion(nominal, 27.0), insertion(nominal, hot), 0)


def test_insertions_20_c_apart_are_taken():
    assert trim_code(insertion(nominal, 27.0), insertion(nominal, 47.5), 0).code == 0


def test_swapped_vbe_readings_are_refused():
    cold, hot = good()
    with pytest.raises(ProcedureError, match="must be positive"):
        trim_code(Insertion(cold.vref, cold.vbe2, cold.vbe1), hot, 0)


@pytest.mark.parametrize("code_in_force", [CODE_MIN - 1, CODE_MAX + 1, 1.0, "0", True])
def test_a_bad_code_in_force_is_refused(code_in_force):
    with pytest.raises(ProcedureError, match="code in force"):
        trim_code(*good(), code_in_force)


def test_readings_and_codes_from_numpy_are_taken():
    cold, hot = good()
    as_float32 = Insertion(*(np.float32(getattr(hot, field)) for field in ("vref", "vbe1", "vbe2")))
    assert trim_code(cold, as_float32, np.int64(0)).code == trim_code(cold, hot, 0).code
