import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    """A simulation failed, or a file that the model reads is missing or garbled."""


# TABLES

def temperature_rows(temperatures, temperature):
    """The two table rows around a temperature and the share of the upper one, for linear interpolation."""
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ModelError(f"{temperature:g} C lies outside the table, {temperatures[0]:g} to {temperatures[-1]:g} C")
    row = np.interp(temperature, temperatures, np.arange(len(temperatures)))
    below = int(math.floor(row))
    return below, min(below + 1, len(temperatures) - 1), row - below


# PNP

class Pnp:
    """VBE of one emitter group against its total emitter current and temperature, from a DC sweep.

    VBE is smooth and close to linear in ln(I) at a fixed temperature, so the table is
    interpolated in ln(I). Temperatures between the swept ones are interpolated linearly.
    Both rows share the current grid, so the blended row is exact to invert.
    """

    def __init__(self, temperatures, currents, vbe):
        self.temperatures = np.asarray(temperatures, dtype=float)
        self.log_currents = np.log(np.asarray(currents, dtype=float))
        self.vbe_table = np.asarray(vbe, dtype=float)
        if self.vbe_table.shape != (len(self.temperatures), len(self.log_currents)):
            raise ModelError(f"a VBE table of shape {self.vbe_table.shape} for {len(self.temperatures)} temperatures and {len(self.log_currents)} currents")
        if np.any(np.diff(self.temperatures) <= 0) or np.any(np.diff(self.log_currents) <= 0):
            raise ModelError("the VBE table's temperatures and currents must both rise")
        if np.any(np.diff(self.vbe_table, axis=1) <= 0):
            raise ModelError("the VBE table does not rise with current at every temperature")

    def current_range(self):
        return math.exp(self.log_currents[0]), math.exp(self.log_currents[-1])

    def row(self, temperature):
        below, above, share = temperature_rows(self.temperatures, temperature)
        return (1 - share) * self.vbe_table[below] + share * self.vbe_table[above]

    def vbe_range(self, temperature):
        row = self.row(temperature)
        return row[0], row[-1]

    def vbe(self, current, temperature):
        low, high = self.current_range()
        if not low <= current <= high:
            raise ModelError(f"{current:g} A lies outside the VBE table, {low:g} to {high:g} A")
        return float(np.interp(math.log(current), self.log_currents, self.row(temperature)))

    def current(self, vbe, temperature):
        row = self.row(temperature)
        if not row[0] <= vbe <= row[-1]:
            raise ModelError(f"{vbe:g} V lies outside the VBE table at {temperature:g} C, {row[0]:g} to {row[-1]:g} V")
        return math.exp(np.interp(vbe, row, self.log_currents))

    def shifted(self, delta_vbe):
        return Pnp(self.temperatures, np.exp(self.log_currents), self.vbe_table + delta_vbe)


# CURVATURE CELL

class Curvature:
    """I3, the current that the curvature cell feeds into VE3, against VB, VE3 and temperature, from DC sweeps.

    The cell forces VB across RZ, so I3 is smooth in VB and a cubic spline through a coarse grid of VB serves.
    Its cascoded output leaves a slight pull of VE3, interpolated linearly between the levels at which VE3 was held.
    """

    def __init__(self, temperatures, vb, ve3, current):
        self.temperatures = np.asarray(temperatures, dtype=float)
        self.vb_grid = np.asarray(vb, dtype=float)
        self.ve3_levels = np.asarray(ve3, dtype=float)
        self.table = np.asarray(current, dtype=float)
        shape = (len(self.temperatures), len(self.vb_grid), len(self.ve3_levels))
        if self.table.shape != shape:
            raise ModelError(f"an I3 table of shape {self.table.shape} for {shape[0]} temperatures, {shape[1]} VB points "
                             f"and {shape[2]} VE3 levels")
        if any(np.any(np.diff(axis) <= 0) for axis in (self.temperatures, self.vb_grid, self.ve3_levels)):
            raise ModelError("the I3 table's temperatures, VB points and VE3 levels must all rise")
        self.spline = CubicSpline(self.vb_grid, self.table, axis=1)

    def vb_range(self):
        return self.vb_grid[0], self.vb_grid[-1]

    def ve3_range(self):
        return self.ve3_levels[0], self.ve3_levels[-1]

    def current(self, vb, ve3, temperature):
        for name, value, grid in (("VB", vb, self.vb_grid), ("VE3", ve3, self.ve3_levels)):
            if not grid[0] <= value <= grid[-1]:
                raise ModelError(f"{name} of {value:g} V lies outside the I3 table, {grid[0]:g} to {grid[-1]:g} V")
        below, above, share = temperature_rows(self.temperatures, temperature)
        at_vb = self.spline(vb)
        return float(np.interp(ve3, self.ve3_levels, (1 - share) * at_vb[below] + share * at_vb[above]))

    def shifted(self, delta_current):
        return Curvature(self.temperatures, self.vb_grid, self.ve3_levels, self.table + delta_current)


class Devices:
    """Everything in the core that is not a resistor string: the three pnp groups and the curvature cell."""

    def __init__(self, q1, q2, q3, curvature):
        self.q1, self.q2, self.q3, self.curvature = q1, q2, q3, curvature

    def shifted(self, q1=0.0, q2=0.0, q3=0.0, i3=0.0):
        """The same devices with each VBE and I3 moved by a fixed amount, as a mismatch draw would move them."""
        return Devices(self.q1.shifted(q1), self.q2.shifted(q2), self.q3.shifted(q3), self.curvature.shifted(i3))


# CORE

STRINGS = ("rs", "rg", "r0", "r1", "r2", "r3", "rcx", "rcy", "trim")


class Resistors:
    """The core's resistor strings and the trim string at one temperature, in ohms.

    RT, the top rt_share of Rs from VBG to RTL, carries the trim string across it, and the rest of Rs runs on to VB.
    With no trim string the core is that of version 1.1.
    """

    def __init__(self, rs, rg, r0, r1, r2, r3, rcx, rcy, trim=math.inf, rt_share=0.0):
        self.rs, self.rg, self.r0, self.r1, self.r2, self.r3, self.rcx, self.rcy = rs, rg, r0, r1, r2, r3, rcx, rcy
        self.trim, self.rt_share = trim, rt_share

    @property
    def rt(self):
        return self.rs * self.rt_share

    @property
    def rt_loaded(self):
        """RT', RT in parallel with the trim string."""
        if math.isinf(self.trim):
            return self.rt
        return self.rt * self.trim / (self.rt + self.trim)

    def scaled(self, **factors):
        """Each string times its factor. RT scales with Rs, as it is part of it."""
        values = {name: getattr(self, name) * factors.get(name, 1.0) for name in STRINGS}
        return Resistors(**values, rt_share=self.rt_share)


def string_sigma(units):
    """Relative sigma of a string from (count, unit value, relative unit sigma) of each of its unit types.

    Every unit draws its own mismatch, so a string of n like units varies as one unit over the root of n.
    """
    total = sum(count * value for count, value, _ in units)
    return math.sqrt(sum(count * (value * sigma) ** 2 for count, value, sigma in units)) / total


def core_point(devices, resistors, vos, temperature, iq2, ve3, held=False):
    """Every node and branch of the core for a Q2 current and a VE3, with the op-amp holding VY = VX + Vos.

    Two laws are left to the solver: Q3 carries I3 + ICX + ICY at VE3, and both branches meet at node A.
    held keeps VB, VE3 and the Q3 current on their tables while a root is bracketed, and is never used for the answer.
    """
    q1, q2, q3, curvature, r, t = devices.q1, devices.q2, devices.q3, devices.curvature, resistors, temperature
    vr3 = q2.vbe(iq2, t)
    vy = vr3 + iq2 * r.r3
    vx = vy - vos
    iq1 = q1.current(vx, t)
    icx = (vx - ve3) / r.rcx
    icy = (vy - ve3) / r.rcy
    i1, i2 = iq1 + icx, iq2 + icy
    va = vx + i1 * r.r1
    vb = va + (i1 + i2) * r.r0
    if held:
        i3 = curvature.current(np.clip(vb, *curvature.vb_range()), np.clip(ve3, *curvature.ve3_range()), t)
    else:
        i3 = curvature.current(vb, ve3, t)
    iq3 = i3 + icx + icy
    vbe3 = q3.vbe(np.clip(iq3, *q3.current_range()) if held else iq3, t)
    irs = i1 + i2 + vb / r.rg
    vrtl = vb + (r.rs - r.rt) * irs
    return {"iq1": iq1, "iq2": iq2, "iq3": iq3, "i1": i1, "i2": i2, "i3": i3, "icx": icx, "icy": icy, "irs": irs,
            "vbe1": vx, "vy": vy, "vr3": vr3, "ve3": ve3, "va": va, "vb": vb, "vrtl": vrtl, "vbg": vrtl + r.rt_loaded * irs,
            "node_e3": ve3 - vbe3, "node_a": va - (vy + i2 * r.r2)}


def solve_core(devices, resistors, vos, temperature, scan=24):
    """Branch currents, node voltages and VBG of the core with the op-amp's input offset in place.

    For each Q2 current, VE3 is found where Q3 carries I3 + ICX + ICY. A higher VE3 lowers the Q3 current, so that law
    has one root between the ends of the Q3 table. The Q2 current is then found where both branches meet at node A,
    bracketed by a scan of the Q2 table over the currents that keep Q1 on its own table.
    """
    q1, q2, q3, t = devices.q1, devices.q2, devices.q3, temperature

    def vx_of(iq2):
        return q2.vbe(iq2, t) + iq2 * resistors.r3 - vos

    def ve3_of(iq2):
        def law(ve3):
            return core_point(devices, resistors, vos, t, iq2, ve3, held=True)["node_e3"]
        low, high = q3.vbe_range(t)
        return brentq(law, low - 0.1, high + 0.1, xtol=1e-12, rtol=1e-12)

    def node_a(iq2):
        return core_point(devices, resistors, vos, t, iq2, ve3_of(iq2), held=True)["node_a"]

    low, high = q1.vbe_range(t)
    smallest, largest = q2.current_range()
    currents = [i for i in np.geomspace(smallest * 1.0001, largest * 0.9999, scan) if low <= vx_of(i) <= high]
    signs = [np.signbit(node_a(i)) for i in currents]
    crossings = [k for k in range(len(currents) - 1) if signs[k] != signs[k + 1]]
    if len(crossings) != 1:
        raise ModelError(f"{len(crossings)} core solutions at {temperature:g} C within the VBE tables' currents, not one")
    k = crossings[0]
    iq2 = brentq(node_a, currents[k], currents[k + 1], xtol=1e-15, rtol=1e-12)
    return core_point(devices, resistors, vos, t, iq2, ve3_of(iq2))


def core_curve(devices, resistors_at, vos_at, temperatures):
    """The solved core at each temperature. resistors_at and vos_at give the resistors and the offset at a temperature."""
    return [solve_core(devices, resistors_at(t), vos_at(t), t) for t in temperatures]


# TRIM

def tap_fractions(units, first_tap, last_tap):
    """Share of the trim string below each tap, from its units' values in order from RTL.

    Tap k is string node k, with k units below it, so the taps from first_tap to last_tap are a contiguous run of nodes.
    """
    below = np.cumsum(units)
    return below[first_tap - 1:last_tap] / below[-1]


def tap_vref(point, fraction):
    """VREF at a tap that sits a fraction of the trim string above RTL. The tap carries no DC current."""
    return point["vrtl"] + fraction * (point["vbg"] - point["vrtl"])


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


def tap_sigma(below, above):
    """Sigma of the share of a string below a tap, from (count, unit value, relative unit sigma) of the units on each side.

    The share is B / (B + A), so it moves by share (1 - share) times the relative move of B against A.
    """
    low, high = (sum(count * value for count, value, _ in part) for part in (below, above))
    share = low / (low + high)
    return share * (1 - share) * math.hypot(string_sigma(below), string_sigma(above))


def linear_sigma(contributions):
    """Root-sum-square of independent (gain, sigma) pairs."""
    return math.sqrt(sum((gain * sigma) ** 2 for gain, sigma in contributions))


# NOISE

def filter_response(frequency, rd0, capacitance):
    return 1 / (1 + 2j * math.pi * np.asarray(frequency) * rd0 * capacitance)


def vref_density(frequency, tap_density, rd0, capacitance, temperature, source=0.0):
    """Output density at VREF: the tap's noise through the Rd0/C low-pass, plus Rd0's own thermal noise through it.

    The tap's own source resistance adds to Rd0 in the pole, and its noise is already in the tap's.
    """
    gain = np.abs(filter_response(frequency, rd0 + source, capacitance)) ** 2
    rd0_density = 4 * BOLTZMANN * (temperature + KELVIN) * rd0
    return np.sqrt(gain * (np.asarray(tap_density) ** 2 + rd0_density))
