import math

import numpy as np

from model import core, simulate  # noqa: F401, simulate puts the project's root on the path for the tester
from tester import conditions, procedure
from tester.conditions import CHOSEN, ERROR_PATTERNS, INSERTIONS, READING_ERROR, START_CODES

# ONE DIE

class Die:
    """VREF, VBE1 and VBE2 of one die against temperature and code, from its solved core and its tap fractions.

    The fractions are one row for every temperature, or one row for each temperature solved. atest holds the test
    mux's errors on VBE1 and VBE2 against temperature, as simulate.atest_errors gives them; without it the tester
    reads the core's nodes themselves.
    """

    def __init__(self, temperatures, points, fractions, atest=None):
        keys = np.round(temperatures, 6)
        self.points = dict(zip(keys, points))
        errors = atest and dict(zip(np.round(atest["temperature"], 6), zip(atest["vbe1"], atest["vr3"])))
        self.atest = {key: errors[key] if errors else (0.0, 0.0) for key in keys}
        fractions = np.asarray(fractions)
        self.fractions = dict(zip(keys, fractions)) if fractions.ndim == 2 else dict.fromkeys(keys, fractions)
        if {len(row) for row in self.fractions.values()} != {procedure.CODE_MAX - procedure.CODE_MIN + 1}:
            raise core.ModelError(f"the tap fractions do not hold one tap for each code from {procedure.CODE_MIN} to {procedure.CODE_MAX}")

    def point(self, temperature):
        try:
            return self.points[round(temperature, 6)]
        except KeyError:
            raise core.ModelError(f"the die was not solved at {temperature:g} C") from None

    def vref(self, temperature, code):
        return core.tap_vref(self.point(temperature), self.fractions[round(temperature, 6)][code - procedure.CODE_MIN])

    def curve(self, temperatures, code):
        return np.array([self.vref(t, code) for t in temperatures])

    def insertion(self, temperature, code, signs):
        """The tester's three readings at one insertion, each off by the reading error with the sign given."""
        point = self.point(temperature)
        vbe1_path, vbe2_path = self.atest[round(temperature, 6)]
        vref_sign, vbe1_sign, vbe2_sign = signs
        return procedure.Insertion(vref=self.vref(temperature, code) + vref_sign * READING_ERROR,
                                   vbe1=point["vbe1"] + vbe1_path + vbe1_sign * READING_ERROR,
                                   vbe2=point["vr3"] + vbe2_path + vbe2_sign * READING_ERROR)


def temperatures_needed(sweep):
    return np.union1d(np.round(sweep, 6), INSERTIONS)


# PROCEDURE

def trim_die(die, sweep):
    """The procedure from each start with each error pattern, and the box TC over the sweep at the code it chose."""
    outcomes = {}
    for start in START_CODES:
        for pattern, signs in ERROR_PATTERNS.items():
            first = die.insertion(INSERTIONS[0], start, signs)
            second = die.insertion(INSERTIONS[1], start, tuple(-sign for sign in signs))
            chosen = procedure.trim_code(first, second, start)
            outcomes[start, pattern] = {"trim": chosen, "tc_ppm": core.box_tc_ppm(sweep, die.curve(sweep, chosen.code))}
    return outcomes


def summary(die, sweep):
    """One row for a die: its code is the chosen start's and pattern's, and its trimmed TC the worst of all six."""
    outcomes = trim_die(die, sweep)
    codes = {key: outcome["trim"].code for key, outcome in outcomes.items()}
    return {"tc_untrimmed_ppm": core.box_tc_ppm(sweep, die.curve(sweep, 0)), "code": codes[CHOSEN],
            "code_low": min(codes.values()), "code_high": max(codes.values()),
            "tc_trimmed_ppm": max(outcome["tc_ppm"] for outcome in outcomes.values()),
            "clamped": sum(outcome["trim"].clamped for outcome in outcomes.values()), "codes": codes}


def near_end(row):
    return conditions.near_end(row["code_low"], row["code_high"])


# MODEL SAMPLES

def draw_die(rng, nominal, spread, sweep):
    """One die with mismatch drawn from the model's spread, solved over the sweep and at the insertions.

    Every resistor unit draws its own factor. The op-amp offset, I3 and each pnp group's VBE move along a curve in
    temperature, drawn from a normal distribution with the covariance of the simulated copies' curves.
    """
    design, units_at = nominal["design"], nominal["units_at"]
    unit_sigma = spread["resistor_unit"]

    def factors(string):
        return {kind: 1 + unit_sigma[kind] * rng.standard_normal(count) for kind, count in string.items()}

    rt = design["rt"]
    rs_lower = {kind: count - rt.get(kind, 0) for kind, count in design["strings"]["rs"].items() if count > rt.get(kind, 0)}
    drawn = {name: factors(string) for name, string in design["strings"].items() if name != "rs"}
    drawn |= {"rt": factors(rt), "rs_lower": factors(rs_lower)}
    trim_factors = 1 + np.array([unit_sigma[kind] for kind in design["trim"]["units"]]) * rng.standard_normal(len(design["trim"]["units"]))
    curves = {name: curve_draw(rng, spread[name]) for name in ("offset", "i3", "q1", "q2", "q3")}
    index = {t: k for k, t in enumerate(np.round(spread["temperature"], 6))}

    def trim_units(temperature):
        unit = units_at(temperature)
        return np.array([unit[kind] for kind in design["trim"]["units"]]) * trim_factors

    def resistors_at(temperature):
        unit = units_at(temperature)
        value = {name: sum(unit[kind] * np.sum(factor) for kind, factor in string.items()) for name, string in drawn.items()}
        rt, rs_lower = value.pop("rt"), value.pop("rs_lower")
        return core.Resistors(rs=rt + rs_lower, **value, trim=float(np.sum(trim_units(temperature))), rt_share=rt / (rt + rs_lower))

    temperatures = temperatures_needed(sweep)
    points = []
    for t in temperatures:
        move = {name: curve[index[round(t, 6)]] for name, curve in curves.items()}
        devices = nominal["devices"].shifted(i3=move["i3"], q1=move["q1"], q2=move["q2"], q3=move["q3"])
        points.append(core.solve_core(devices, resistors_at(t), nominal["vos_at"](t) + move["offset"], t))
    return Die(temperatures, points, core.tap_fractions(trim_units(INSERTIONS[0]), *design["trim"]["taps"]), nominal.get("atest"))


def curve_draw(rng, deviations):
    """A curve from the normal distribution whose covariance is that of the rows of deviations, each a copy's
    departure from the copies' mean. A weighted sum of the rows with weights of unit variance has that covariance."""
    deviations = np.asarray(deviations)
    return rng.standard_normal(len(deviations)) @ deviations / math.sqrt(len(deviations) - 1)


def statistics(values):
    values = np.asarray(values, dtype=float)
    return {"min": np.min(values), "mean": np.mean(values), "sigma": np.std(values, ddof=1) if len(values) > 1 else math.nan,
            "max": np.max(values)}
