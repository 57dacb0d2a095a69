"""The production tester's two-temperature trim of R0, from its readings and the code in force."""
import math
import numbers
from dataclasses import dataclass

KELVIN = 273.15
CODE_MIN, CODE_MAX = -32, 31
LEAST_SPAN_C = 20     # insertions closer than this leave the slope to the reading errors

# DESIGN CONSTANTS
# make trim-taps, tt, 1.8 V, extracted core and pair, VREF over -20 to 100 C at codes -32, 0 and +31.
SLOPE_PER_STEP = 2.27e-6     # V/C, chord from 27 to 90 C, added by one code step
# The same run: chord from 27 to 90 C of the nominal curve at its best box TC (code +0.23), and that curve's
# second-order term, which moves the chord when the insertions sit at other temperatures.
TARGET_SLOPE = -7.86e-6      # V/C
TARGET_CURVATURE = -0.210e-6  # V/C^2
TARGET_SPAN = (27.0, 90.0)
# The same run: VBE1 - VBE2 on ATEST from 20 to 100 C at code 0, a line in absolute temperature to 0.03 K.
# With the kit's pnp, (kT/q) ln 8 alone would read the die 3.4 K high at 27 C.
THERMOMETER_GAIN = 182.68e-6     # V/K
THERMOMETER_OFFSET = -0.445e-3   # V


class ProcedureError(ValueError):
    """A reading or a code that the procedure cannot use."""


@dataclass(frozen=True)
class Insertion:
    """The three readings at one insertion, in volts: VREF, then ATEST at codes 01 (VBE1) and 10 (VBE2)."""
    vref: float
    vbe1: float
    vbe2: float


@dataclass(frozen=True)
class Trim:
    code: int
    clamped: bool        # the slope asked for a code beyond the range
    wanted: int          # the code before clamping
    slope: float         # measured, V/C
    target: float        # nominal chord between the same two temperatures, V/C
    temperatures: tuple  # die temperatures of the two insertions, C, cold first


def reading(insertion, name):
    value = getattr(insertion, name, None)
    if value is None:
        raise ProcedureError(f"the {name} reading is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ProcedureError(f"the {name} reading is not a number: {value!r}")
    return float(value)


def die_temperature(insertion):
    """Die temperature in C from VBE1 - VBE2, about (kT/q) ln 8, which leaves out the chuck's own error."""
    delta_vbe = reading(insertion, "vbe1") - reading(insertion, "vbe2")
    if delta_vbe <= 0:
        raise ProcedureError(f"VBE1 - VBE2 is {delta_vbe * 1e3:.3f} mV, and must be positive")
    return (delta_vbe - THERMOMETER_OFFSET) / THERMOMETER_GAIN - KELVIN


def target_slope(cold, hot):
    """Chord of the nominal design at its best box TC between the two die temperatures."""
    return TARGET_SLOPE + TARGET_CURVATURE * ((cold + hot) - sum(TARGET_SPAN))


def trim_code(first, second, code_in_force):
    """The code that brings the die's slope to the nominal one, from two insertions in either order."""
    if isinstance(code_in_force, bool) or not isinstance(code_in_force, numbers.Integral):
        raise ProcedureError(f"the code in force must be an integer, not {code_in_force!r}")
    if not CODE_MIN <= code_in_force <= CODE_MAX:
        raise ProcedureError(f"the code in force, {code_in_force}, is outside {CODE_MIN} to {CODE_MAX}")

    (cold_t, cold), (hot_t, hot) = sorted(((die_temperature(first), first), (die_temperature(second), second)),
                                          key=lambda pair: pair[0])
    if hot_t - cold_t < LEAST_SPAN_C:
        raise ProcedureError(f"the insertions are {hot_t - cold_t:.1f} C apart, and must be at least {LEAST_SPAN_C} C")

    slope = (reading(hot, "vref") - reading(cold, "vref")) / (hot_t - cold_t)
    target = target_slope(cold_t, hot_t)
    wanted = int(code_in_force) + math.floor((target - slope) / SLOPE_PER_STEP + 0.5)
    code = min(max(wanted, CODE_MIN), CODE_MAX)
    return Trim(code, code != wanted, wanted, slope, target, (cold_t, hot_t))
