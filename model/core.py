import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    """A simulation failed, or a file that the model reads is missing or garbled."""


# PNP

class Pnp:
    """VBE of one emitter group against emitter current and temperature, from a DC sweep.

    VBE is smooth and close to linear in ln(I) at a fixed temperature, so the table is
    interpolated in ln(I). Temperatures between the swept ones are interpolated linearly.
    """

    def __init__(self, temperatures, currents, vbe):
        self.temperatures = np.asarray(temperatures, dtype=float)
        self.log_currents = np.log(np.asarray(currents, dtype=float))
        self.vbe_table = np.asarray(vbe, dtype=float)
        if self.vbe_table.shape != (len(self.temperatures), len(self.log_currents)):
            raise ModelError(f"a VBE table of shape {self.vbe_table.shape} for {len(self.temperatures)} temperatures and {len(self.log_currents)} currents")
        if np.any(np.diff(self.temperatures) <= 0) or np.any(np.diff(self.log_currents) <= 0):
            raise ModelError("the VBE table's temperatures and currents must both rise")

    def current_range(self):
        return math.exp(self.log_currents[0]), math.exp(self.log_currents[-1])

    def vbe(self, current, temperature):
        if not self.temperatures[0] <= temperature <= self.temperatures[-1]:
            raise ModelError(f"{temperature:g} C lies outside the VBE table, {self.temperatures[0]:g} to {self.temperatures[-1]:g} C")
        low, high = self.current_range()
        if not low <= current <= high:
            raise ModelError(f"{current:g} A lies outside the VBE table, {low:g} to {high:g} A")
        row = np.interp(temperature, self.temperatures, np.arange(len(self.temperatures)))
        below, share = int(math.floor(row)), row - math.floor(row)
        above = min(below + 1, len(self.temperatures) - 1)
        log_current = math.log(current)
        vbe_below = np.interp(log_current, self.log_currents, self.vbe_table[below])
        vbe_above = np.interp(log_current, self.log_currents, self.vbe_table[above])
        return (1 - share) * vbe_below + share * vbe_above

    def shifted(self, delta_vbe):
        return Pnp(self.temperatures, np.exp(self.log_currents), self.vbe_table + delta_vbe)


# CORE

class Resistors:
    """The four core resistors at one temperature, in ohms."""

    def __init__(self, r0, r1, r2, r3):
        self.r0, self.r1, self.r2, self.r3 = r0, r1, r2, r3

    def scaled(self, **factors):
        values = {name: getattr(self, name) * factors.get(name, 1.0) for name in ("r0", "r1", "r2", "r3")}
        return Resistors(**values)


def solve_core(q1, q2, resistors, vos, temperature):
    """Branch currents and VBG of the core with the op-amp's input offset in place.

    The op-amp holds VY at VBE1 + Vos, and both branches hang from node A:
        VBE1 + Vos = VBE2 + I2 R3
        I1 R1 = I2 R2 + Vos
        VBG = VBE1 + I1 R1 + (I1 + I2) R0
    Substituting I1 leaves one equation in I2, solved by bracketing over the table's currents.
    """
    r0, r1, r2, r3 = resistors.r0, resistors.r1, resistors.r2, resistors.r3

    def branch1(i2):
        return (i2 * r2 + vos) / r1

    def loop(i2):
        return q1.vbe(branch1(i2), temperature) + vos - q2.vbe(i2, temperature) - i2 * r3

    low = max(q2.current_range()[0], (q1.current_range()[0] * r1 - vos) / r2) * 1.0001
    high = min(q2.current_range()[1], (q1.current_range()[1] * r1 - vos) / r2) * 0.9999
    if not low < high or loop(low) * loop(high) > 0:
        raise ModelError(f"no core solution at {temperature:g} C within the VBE tables' currents")
    i2 = brentq(loop, low, high, xtol=1e-15, rtol=1e-12)
    i1 = branch1(i2)
    vbe1 = q1.vbe(i1, temperature)
    return {"i1": i1, "i2": i2, "vbe1": vbe1, "vbg": vbe1 + i1 * r1 + (i1 + i2) * r0}


def vref_curve(q1, q2, resistors_at, vos_at, temperatures):
    """VBG at each temperature. resistors_at and vos_at give the resistors and the offset at a temperature."""
    return np.array([solve_core(q1, q2, resistors_at(t), vos_at(t), t)["vbg"] for t in temperatures])


def at_temperature(temperatures, values, temperature):
    return float(CubicSpline(temperatures, values)(temperature))


def box_tc_ppm(temperatures, vref):
    return (np.max(vref) - np.min(vref)) / (np.mean(vref) * (np.max(temperatures) - np.min(temperatures))) * 1e6


def worst_error(first_temperatures, first, second_temperatures, second):
    """The largest absolute difference of two curves and the temperature where it falls.

    The curves are paired by temperature, not by position, so either order of points or of curves gives the same pick.
    """
    first_at = dict(zip(np.round(first_temperatures, 6), first))
    second_at = dict(zip(np.round(second_temperatures, 6), second))
    if set(first_at) != set(second_at) or len(first_at) != len(first) or len(second_at) != len(second):
        raise ModelError("the two curves are not on the same temperature points")
    worst = max(sorted(first_at), key=lambda t: (abs(first_at[t] - second_at[t]), -t))
    return abs(first_at[worst] - second_at[worst]), worst


# SPREAD

def sensitivity(vbg_of, nominal, step):
    """Central difference of VBG against one input."""
    return (vbg_of(nominal + step) - vbg_of(nominal - step)) / (2 * step)


def linear_sigma(contributions):
    """Root-sum-square of independent (gain, sigma) pairs."""
    return math.sqrt(sum((gain * sigma) ** 2 for gain, sigma in contributions))


# NOISE

def filter_response(frequency, rd0, capacitance):
    return 1 / (1 + 2j * math.pi * np.asarray(frequency) * rd0 * capacitance)


def vref_density(frequency, vbg_density, rd0, capacitance, temperature):
    """Output density at VREF: VBG's noise through the Rd0/C low-pass, plus Rd0's own thermal noise through it."""
    gain = np.abs(filter_response(frequency, rd0, capacitance)) ** 2
    rd0_density = 4 * BOLTZMANN * (temperature + KELVIN) * rd0
    return np.sqrt(gain * (np.asarray(vbg_density) ** 2 + rd0_density))
