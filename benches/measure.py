import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge

VREF_WINDOW_MV = (1185.0, 1285.0)  # the vref_corners window: anything outside is not the working state
SETTLE_BAND = 0.005                # wake-up and start-up are judged to 0.5% of the settled value
SETTLED_SPAN = 5e-6                # the tail of a run that is averaged as its settled value
LOOP_ERROR_MV = 5.0                # |VY - VBE1| of a closed loop: tens of uV nominal, ten pair-offset sigmas


class BenchError(Exception):
    """The data are missing or unreadable, so the bench cannot give a figure."""


class NotWorking(Exception):
    """The circuit did not reach its working state, so the figure would mean nothing."""


# READING

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames. A complex vector takes two columns of one name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path} has {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    table = {}
    for column, name in enumerate(names):
        table[name] = table[name] + 1j * data[:, column] if name in table else data[:, column]
    return table


def read_printed(path):
    """The (name, value) pairs of a file that ngspice's echo and print wrote as "name = value" lines, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    pairs = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            pairs.append((name.strip(), float(value)))
        except ValueError:
            raise BenchError(f"{path} has a line that is not 'name = number': {line.strip()}") from None
        if not equals or not math.isfinite(pairs[-1][1]):
            raise BenchError(f"{path} has a line that is not 'name = number': {line.strip()}")
    return pairs


def by_code(path, name):
    """{code: value} from alternating "code = N" and "NAME = value" lines."""
    pairs = read_printed(path)
    if len(pairs) % 2 or any(pairs[i][0] != "code" or pairs[i + 1][0] != name for i in range(0, len(pairs), 2)):
        raise BenchError(f"{path} does not alternate code and {name} lines")
    return {int(pairs[i][1]): pairs[i + 1][1] for i in range(0, len(pairs), 2)}


def column(table, name):
    if name not in table:
        raise BenchError(f"no column {name} (there are {', '.join(table)})")
    return table[name]


# TIME-DOMAIN MEASURES

def average(time, value, start, stop):
    """Time-weighted mean over [start, stop], since a transient's steps are not even."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def settled(time, value, span=SETTLED_SPAN):
    return average(time, value, time[-1] - span, time[-1])


def crossings(time, value, level, rising_only=False):
    """Times at which value crosses level, rising or falling unless rising_only, interpolated."""
    above = value > level
    found = np.nonzero(above[1:] & ~above[:-1] if rising_only else above[1:] != above[:-1])[0]
    return [time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]) for i in found]


def settling_time(time, value, start, final, band=SETTLE_BAND):
    """From start until value stays within band of final; 0 where it was inside before start."""
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        raise NotWorking(f"the signal ends {value[-1]:.6g}, outside {band:.1%} of {final:.6g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = final + math.copysign(band * abs(final), value[last] - final)
    leave = time[last] + (edge - value[last]) * (time[last + 1] - time[last]) / (value[last + 1] - value[last])
    return max(0.0, leave - start)


def check_working(vref):
    """Raise NotWorking unless a settled VREF (V) lies in the window of the working state."""
    low, high = VREF_WINDOW_MV
    if not low <= vref * 1e3 <= high:
        raise NotWorking(f"VREF settled at {vref * 1e3:.1f} mV, outside {low:g} to {high:g} mV, so the reference is not working")


def check_working_sweep(sweep, vref, unit):
    """Raise NotWorking unless VREF (V) lies in the working window at every point of the sweep."""
    low, high = VREF_WINDOW_MV
    outside = np.nonzero((vref * 1e3 < low) | (vref * 1e3 > high))[0]
    if len(outside):
        i = outside[np.argmax(np.abs(vref[outside] * 1e3 - (low + high) / 2))]
        raise NotWorking(f"VREF is {vref[i] * 1e3:.1f} mV at {sweep[i]:g} {unit}, outside {low:g} to {high:g} mV, "
                         f"at {len(outside)} of {len(vref)} points, so the reference is not working")


def check_loop_closed(sweep, vbe1, vy, unit):
    """Raise NotWorking where the op-amp no longer holds VY on VBE1, as in a core stuck with its loop open."""
    error = np.abs(vy - vbe1) * 1e3
    i = np.argmax(error)
    if error[i] > LOOP_ERROR_MV:
        raise NotWorking(f"VY is {error[i]:.2f} mV off VBE1 at {sweep[i]:g} {unit}, more than {LOOP_ERROR_MV:g} mV, "
                         "so the loop is not closed")


# SPECTRAL AND SWEEP MEASURES

def box_tc_ppm(temperature, vref):
    """Box method: the spread of VREF over the range, per degree, in ppm of its mean."""
    return (np.max(vref) - np.min(vref)) / (np.mean(vref) * (np.max(temperature) - np.min(temperature))) * 1e6


def at_frequency(frequency, response, target):
    """The magnitude at target, interpolated in log frequency and dB."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return 10 ** (np.interp(np.log10(target), np.log10(frequency), 20 * np.log10(np.abs(response))) / 20)


def worst_point(frequency, response):
    """(largest magnitude, its frequency) of a response sampled evenly in log frequency.

    Inside the sweep, a parabola in dB over log frequency through the worst point and its two neighbours gives
    the peak between points. At either end of the sweep the end point itself is taken.
    """
    level = 20 * np.log10(np.abs(response))
    i = int(np.argmax(level))
    if i == 0 or i == len(level) - 1:
        return 10 ** (level[i] / 20), frequency[i]
    x = np.log10(frequency[i - 1:i + 2])
    curvature, slope, offset = np.polyfit(x, level[i - 1:i + 2], 2)
    if curvature >= 0:
        return 10 ** (level[i] / 20), frequency[i]
    peak = -slope / (2 * curvature)
    return 10 ** (np.polyval((curvature, slope, offset), peak) / 20), 10 ** peak


def tian_loop_gain(voltage_run, current_run):
    """Loop gain T from Tian's probe, as (v at the load side, current of the probe's voltage source) of each run.

    The probe's voltage source has its + terminal on the driver side and its - terminal on the load side, and
    the probe's current source drives into the load side.
    """
    b, a = voltage_run
    d, c = current_run
    return -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))


def first_fall(frequency, magnitude):
    """(index, share of the step, frequency) where magnitude first falls through 1, interpolated in log-log."""
    above = magnitude >= 1
    if not above[0]:
        raise NotWorking(f"the gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1 from the start")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise NotWorking("the gain never falls through 1 within the sweep")
    i = falls[0]
    share = -np.log(magnitude[i]) / (np.log(magnitude[i + 1]) - np.log(magnitude[i]))
    return i, share, 10 ** (np.log10(frequency[i]) + share * (np.log10(frequency[i + 1]) - np.log10(frequency[i])))


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    if gain[0].real <= 0:
        raise NotWorking(f"the loop gain is {gain[0]:.3g} at {frequency[0]:g} Hz, so the feedback is positive there")
    i, share, crossover = first_fall(frequency, np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # A negative feedback loop starts at 0 degrees in this convention, so the margin is 180 plus the phase.
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    return 180 + np.degrees(phase[i] + share * (phase[i + 1] - phase[i])), crossover


def gain_margin(frequency, gain):
    """(gain margin in dB, frequency in Hz) where the phase margin first falls through zero, or None when it never
    does within the sweep."""
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    margin = np.pi + phase
    falls = np.nonzero((margin[:-1] > 0) & (margin[1:] <= 0))[0]
    if not len(falls):
        return None
    i = falls[0]
    share = margin[i] / (margin[i] - margin[i + 1])
    level = 20 * np.log10(np.abs(gain[i:i + 2]))
    return -(level[0] + share * (level[1] - level[0])), 10 ** (np.log10(frequency[i]) + share * np.log10(frequency[i + 1] / frequency[i]))


def band_power(frequency, power, low, high):
    """The integral of a power density (V^2/Hz) from low to high, taken as a power law between points, so that
    the density runs straight between them in log-log."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchError(f"the band {low:g} to {high:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(power <= 0):
        raise BenchError("the noise density is zero or negative at some frequency")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    level = 10 ** np.interp(np.log10(edges), np.log10(frequency), np.log10(power))

    # Each step is p0 f0 (r^(a+1) - 1) / (a+1) with r = f1 / f0 and slope a, which is p0 f0 ln r where a = -1.
    span = np.log(edges[1:] / edges[:-1])
    exponent = np.diff(np.log(level)) / span + 1
    growth = exponent * span
    shape = np.divide(np.expm1(growth), growth, out=np.ones_like(growth), where=growth != 0)
    return np.sum(level[:-1] * edges[:-1] * span * shape)


# BENCHES

def startup(folder):
    data = read_table(folder / "startup.txt")
    time, supply, vref = column(data, "time"), column(data, "v(vsup)"), column(data, "v(vref)")
    final = settled(time, vref)
    # The supply counts as final where it reaches 99.9% of its last value.
    ramp_end = time[np.nonzero(supply >= 0.999 * supply[-1])[0][0]]
    figures = {"vref_mv": final * 1e3}

    # Off the working state only vref_mv is printed, so that the window rows judge it and the startup row misses.
    try:
        check_working(final)
        # A slow ramp can bring VREF within the band before the supply is final: that is printed as zero.
        figures["t_start_us"] = settling_time(time, vref, ramp_end, final) * 1e6
    except NotWorking as reason:
        print(f"startup: no t_start_us: {reason}")
    return figures


def tc(folder):
    data = read_table(folder / "tc.txt")
    temperature, vref = column(data, "temp-sweep"), column(data, "v(vref)")
    check_working_sweep(temperature, vref, "C")
    check_loop_closed(temperature, column(data, "v(xdut.xbody.vbe1)"), column(data, "v(xdut.xbody.vy)"), "C")
    return {"tc_ppm": box_tc_ppm(temperature, vref), "vref_spread_mv": (np.max(vref) - np.min(vref)) * 1e3}


def core(folder):
    data = read_table(folder / "core.txt")
    temperature, vbg, tap = np.round(column(data, "v(temperature)"), 6), column(data, "v(vbg)"), column(data, "v(tap)")
    difference = column(data, "v(vbe1)") - column(data, "v(vy)")
    temperatures = np.unique(temperature)
    nulls, vbg_nulls = [], []
    for value in temperatures:
        point = temperature == value
        found = crossings(tap[point], difference[point], 0.0)
        if len(found) != 1:
            raise NotWorking(f"VY crosses VBE1 {len(found)} times at {value:g} C, not once, within the VBG sweep")
        nulls.append(found[0])
        vbg_nulls.append(crossings(vbg[point], difference[point], 0.0)[0])
    nulls, vbg_nulls = np.array(nulls), np.array(vbg_nulls)
    return {"tc_ppm": box_tc_ppm(temperatures, nulls), "null_spread_mv": (np.max(nulls) - np.min(nulls)) * 1e3,
            "vbg_tc_ppm": box_tc_ppm(temperatures, vbg_nulls)}


def operating_vref(folder, name):
    check_working(column(read_table(folder / name), "v(vref)")[0])


def psrr(folder):
    operating_vref(folder, "psrr_op.txt")
    data = read_table(folder / "psrr.txt")
    frequency, response = column(data, "frequency").real, column(data, "v(vref)")
    ratio = at_frequency(frequency, response, 1e3)
    worst, where = worst_point(frequency, response)
    return {"psrr_1k_db": -20 * math.log10(ratio), "psrr_min_db": -20 * math.log10(worst), "psrr_min_khz": where / 1e3}


def linereg(folder):
    data = read_table(folder / "linereg.txt")
    supply, vref = column(data, "v-sweep"), column(data, "v(vref)")
    order = np.argsort(supply)
    supply, vref = supply[order], vref[order]
    if not (supply[0] <= 1.6 + 1e-9 and supply[-1] >= 2.0 - 1e-9):
        raise BenchError(f"the sweep runs {supply[0]:g} to {supply[-1]:g} V, not 1.6 to 2.0 V")
    check_working_sweep(supply, vref, "V")
    check_loop_closed(supply, column(data, "v(xdut.xbody.vbe1)")[order], column(data, "v(xdut.xbody.vy)")[order], "V")

    low, nominal, high = np.interp([1.6, 1.8, 2.0], supply, vref)
    slope = (high - low) / 0.4
    steepest = np.max(np.abs(np.diff(vref) / np.diff(supply)))
    return {"line_reg_mv_per_v": slope * 1e3, "line_reg_ppm_per_v": slope / nominal * 1e6,
            "line_reg_steepest_mv_per_v": steepest * 1e3}


def noise(folder):
    operating_vref(folder, "noise_op.txt")
    data = read_table(folder / "noise.txt")
    frequency, density = column(data, "frequency").real, column(data, "onoise_spectrum").real
    power = density**2
    return {"noise_1khz_nv": at_frequency(frequency, density, 1e3) * 1e9,
            "noise_0p1_10hz_uv": math.sqrt(band_power(frequency, power, 0.1, 10)) * 1e6,
            "noise_10hz_100khz_uv": math.sqrt(band_power(frequency, power, 10, 100e3)) * 1e6}


def wakeup(folder):
    data = read_table(folder / "wakeup.txt")
    time, drive, vref = column(data, "time"), column(data, "v(pd_drive)"), column(data, "v(vref)")
    edges = crossings(time, drive, drive.max() / 2)
    if len(edges) != 2:
        raise BenchError(f"the PD drive crosses half-supply {len(edges)} times, not twice (assert, then release)")
    release = edges[1]
    final = settled(time, vref)
    check_working(final)
    return {"t_wake_us": settling_time(time, vref, release, final) * 1e6}


def supply(folder):
    data = read_table(folder / "supply.txt")
    time, drive, current = column(data, "time"), column(data, "v(pd_drive)"), -column(data, "i(vsup)")
    edges = crossings(time, drive, drive.max() / 2)
    if len(edges) != 1:
        raise BenchError(f"the PD drive crosses half-supply {len(edges)} times, not once")
    check_working(average(time, column(data, "v(vref)"), edges[0] - 10e-6, edges[0]))
    return {"idd_ua": average(time, current, edges[0] - 10e-6, edges[0]) * 1e6,
            "ipd_na": settled(time, current, 20e-6) * 1e9}


def testmode(folder):
    data = read_table(folder / "testmode.txt")
    time, vref, atest, vbg = (column(data, name) for name in ("time", "v(vref)", "v(atest)", "v(xdut.vbg)"))
    selected = {1: column(data, "v(xdut.xbody.vbe1)"), 2: column(data, "v(xdut.xbody.vr3)"), 3: column(data, "v(xdut.xbody.nbias)")}
    tm1, tm0 = column(data, "v(tm1_drive)"), column(data, "v(tm0_drive)")
    level = max(tm1.max(), tm0.max(), vref.max()) / 2
    code = 2 * (tm1 > level) + (tm0 > level)
    steps = [0, *np.nonzero(code[1:] != code[:-1])[0] + 1, len(time)]
    segments = [(int(code[start]), time[start], time[stop - 1]) for start, stop in zip(steps[:-1], steps[1:])][1:]
    if [one[0] for one in segments] != [1, 3, 1, 2, 0]:
        raise BenchError(f"the TM codes run {[one[0] for one in segments]}, not 01 11 01 10 00")
    figures, ends, errors = {}, {}, []
    for number, (value, start, stop) in enumerate(segments, 1):
        end_vref = average(time, vref, stop - 2e-6, stop)
        check_working(end_vref)
        ends[number] = end_vref
        if value:
            errors.append(abs(average(time, atest - selected[value], stop - 2e-6, stop)))
        inside = (time >= start) & (time <= stop)
        end_vbg = average(time, vbg, stop - 2e-6, stop)
        figures[f"step{number}_code"] = value
        figures[f"step{number}_vbg_low_mv"] = vbg[inside].min() * 1e3
        figures[f"step{number}_recovery_us"] = settling_time(time[inside], vbg[inside], start, end_vbg, 0.001) * 1e6
    figures["atest_error_mv"] = max(errors) * 1e3
    figures["vref_shift_mv"] = max(abs(value - ends[len(segments)]) for value in ends.values()) * 1e3
    return figures


def loop(folder):
    operating_vref(folder, "loop_op.txt")
    voltage_run, current_run = read_table(folder / "loop_v.txt"), read_table(folder / "loop_i.txt")
    frequency = column(voltage_run, "frequency").real
    gain = tian_loop_gain(*((column(run, "v(load)"), column(run, "i(vprobe)")) for run in (voltage_run, current_run)))
    margin, crossover = phase_margin(frequency, gain)
    # The op-amp as loaded in place is T over the feedback factor, which the current run gives as
    # (VBE1 - VY) / VBG, since there the probe's voltage source is a short.
    difference = column(current_run, "v(xdut.vbe1)") - column(current_run, "v(xdut.vy)")
    opamp = gain * column(current_run, "v(load)") / difference
    first_stage = column(current_run, "v(xdut.xamp.n1)") / difference
    unity = first_fall(frequency, np.abs(opamp))[2]
    return {"pm_deg": margin, "crossover_khz": crossover / 1e3, "opamp_ugf_mhz": unity / 1e6,
            "opamp_a0_db": 20 * math.log10(abs(opamp[0])), "a1_db": 20 * math.log10(abs(first_stage[0]))}


def curvature_loop(folder, probe):
    """Phase margin, crossover and gain margin of the curvature cell's own loop, from Tian's probe at its unit gates."""
    operating_vref(folder, "curvature_loop_op.txt")
    voltage_run, current_run = read_table(folder / "curvature_loop_v.txt"), read_table(folder / "curvature_loop_i.txt")
    frequency = column(voltage_run, "frequency").real
    gain = tian_loop_gain(*((column(run, probe[0]), column(run, probe[1])) for run in (voltage_run, current_run)))
    margin, crossover = phase_margin(frequency, gain)
    figures = {"pm_deg": margin, "crossover_mhz": crossover / 1e6, "dc_gain_db": 20 * math.log10(abs(gain[0]))}
    # A loop whose phase never reaches -180 degrees within the sweep has no gain margin to print.
    found = gain_margin(frequency, gain)
    if found:
        figures["gain_margin_db"] = found[0]
    return figures


# Codes of the trim, and the insertion temperatures whose chord the tester's procedure compares.
TRIM_LOW, TRIM_HIGH = -32, 31
INSERTIONS_C = (27.0, 90.0)


def trim_taps(folder):
    """Step, range and straightness of the taps, the filter's time constant, and the procedure's slope constants."""
    vref = by_code(folder / "trim_taps_codes.txt", "vref_code")
    codes = np.arange(TRIM_LOW, TRIM_HIGH + 1)
    if sorted(vref) != list(codes):
        raise BenchError(f"trim_taps_codes.txt holds {len(vref)} codes, not every code from {TRIM_LOW} to {TRIM_HIGH}")
    vref = np.array([vref[code] for code in codes])
    check_working_sweep(codes, vref, "(code)")
    line = vref[0] + (codes - TRIM_LOW) * (vref[-1] - vref[0]) / (TRIM_HIGH - TRIM_LOW)
    tau = by_code(folder / "trim_taps_tau.txt", "tau")

    # VREF(T, code) = VREF(T, 0) + code S(T), S the step, which is exact to the taps' straightness.
    sweeps = {}
    for code in (TRIM_LOW, 0, TRIM_HIGH):
        data = read_table(folder / f"trim_taps_sweep_{code}.txt")
        temperature, sweeps[code] = column(data, "temp-sweep"), column(data, "v(vref)")
        check_working_sweep(temperature, sweeps[code], "C")
    step = (sweeps[TRIM_HIGH] - sweeps[TRIM_LOW]) / (TRIM_HIGH - TRIM_LOW)
    trials = np.linspace(-8.0, 8.0, 1601)
    best = trials[np.argmin([box_tc_ppm(temperature, sweeps[0] + code * step) for code in trials])]
    nominal = sweeps[0] + best * step
    cold, hot = (int(np.argmin(np.abs(temperature - value))) for value in INSERTIONS_C)
    span = temperature[hot] - temperature[cold]

    return {"step_27c_mv": float(np.interp(27.0, temperature, step)) * 1e3,
            "range_mv": (vref[-1] - vref[0]) * 1e3,
            "line_error_mv": float(np.max(np.abs(vref - line))) * 1e3,
            "line_error_steps": float(np.max(np.abs(vref - line)) / ((vref[-1] - vref[0]) / (TRIM_HIGH - TRIM_LOW))),
            "tau_m32_us": tau[TRIM_LOW] * 1e6, "tau_0_us": tau[0] * 1e6, "tau_p31_us": tau[TRIM_HIGH] * 1e6,
            "tc_code0_ppm": box_tc_ppm(temperature, sweeps[0]), "best_code": best,
            "tc_best_ppm": box_tc_ppm(temperature, nominal),
            "slope_per_step_uv": (step[hot] - step[cold]) / span * 1e6,
            "target_slope_uv": (nominal[hot] - nominal[cold]) / span * 1e6,
            "target_curvature_uv": float(np.polyfit(temperature, nominal, 2)[0]) * 1e6,
            **thermometer(folder)}


def trim_steps(folder):
    """The largest settled step between adjacent codes at the run's temperature, and the worst time constant of
    the output path at codes -32, 0 and +31."""
    data = read_table(folder / "trim_steps_codes.txt")
    codes, vref = column(data, "v-sweep"), column(data, "v(vref)")
    if not np.array_equal(np.round(codes), np.arange(TRIM_LOW, TRIM_HIGH + 1)):
        raise BenchError(f"trim_steps_codes.txt holds {len(codes)} codes, not every code from {TRIM_LOW} to {TRIM_HIGH}")
    check_working_sweep(codes, vref, "(code)")
    tau = by_code(folder / "trim_steps_tau.txt", "tau")
    if sorted(tau) != [TRIM_LOW, 0, TRIM_HIGH] or min(tau.values()) <= 0:
        raise BenchError(f"trim_steps_tau.txt holds no time constant at every one of codes {TRIM_LOW}, 0 and {TRIM_HIGH}")
    return {"step_max_mv": float(np.max(np.abs(np.diff(vref)))) * 1e3, "step_min_mv": float(np.min(np.abs(np.diff(vref)))) * 1e3,
            "tau_us": max(tau.values()) * 1e6}


def thermometer(folder):
    """VBE1 - VBE2 on ATEST as a line in absolute temperature, which the tester's procedure inverts."""
    vbe1, vbe2 = (read_table(folder / f"trim_taps_{name}.txt") for name in ("vbe1", "vbe2"))
    temperature = column(vbe1, "temp-sweep")
    if not np.array_equal(temperature, column(vbe2, "temp-sweep")):
        raise BenchError("the VBE1 and VBE2 sweeps do not share their temperatures")
    delta_vbe = column(vbe1, "v(atest)") - column(vbe2, "v(atest)")
    kelvin = temperature + 273.15
    gain, offset = np.polyfit(kelvin, delta_vbe, 1)
    ideal = Boltzmann / elementary_charge * math.log(8)
    return {"thermometer_gain_uv": gain * 1e6, "thermometer_offset_mv": offset * 1e3,
            "thermometer_error_k": float(np.max(np.abs(delta_vbe - (gain * kelvin + offset)))) / gain,
            "ideal_error_27c_k": float(np.interp(27.0, temperature, delta_vbe)) / ideal - 273.15 - 27.0}


# SERIAL WRITES

TRIM_BITS = 6
FRAME_GAP = 1e-6        # s without a rising SCK edge that separates two frames
SDO_SAMPLED = 10e-9     # s before each rising SCK edge at which the tester reads SDO
HOLD_WINDOW = 1e-6      # s of VREF averaged before each frame's first edge
SETTLE_STEPS = 0.1      # the band, in steps, that settle_us measures


def signed(word):
    return word - 2**TRIM_BITS if word >= 2 ** (TRIM_BITS - 1) else word


def register_edge(state, sdi, sld):
    """(shift, count, trim) after one rising SCK edge. A load after fewer than six bits keeps the code in force,
    and every load puts the code in force back into the shift register."""
    shift, count, trim = state
    if sld:
        loaded = shift if count == TRIM_BITS else trim
        return loaded, 0, loaded
    return ((shift << 1) | sdi) % 2**TRIM_BITS, min(count + 1, TRIM_BITS), trim


def trim_write(folder):
    """Codes written over the serial port: the settled VREF before each frame against the line through the end
    codes' taps, and each frame's read-back on SDO against the register's rule applied to the tester's drives."""
    data = read_table(folder / "trim_write.txt")
    time, vref, sdo = column(data, "time"), column(data, "v(vref)"), column(data, "v(sdo)")
    drives = {name: column(data, f"v({name}_drive)") for name in ("rstn", "sck", "sdi", "sld")}
    level = drives["rstn"].max() / 2
    released = crossings(time, drives["rstn"], level, rising_only=True)
    edges = crossings(time, drives["sck"], level, rising_only=True)
    if len(released) != 1 or not edges or released[0] > edges[0]:
        raise BenchError("RSTN is not released exactly once before the first rising SCK edge")
    high = {name: np.interp(edges, time, value) > level for name, value in drives.items()}
    if not high["rstn"].all():
        raise BenchError("RSTN falls again during the frames")

    frames = []
    for index, edge in enumerate(edges):
        if frames and edge - edges[index - 1] < FRAME_GAP:
            frames[-1].append(index)
        else:
            frames.append([index])

    # Before each frame, the code in force and its settled VREF; during it, SDO before every shifting edge.
    state, holds, loads, wrong_reads, read_back, delays = (0, 0, 0), [], [], 0, 0, []
    for frame in frames:
        start = edges[frame[0]] - SDO_SAMPLED
        final = average(time, vref, start - HOLD_WINDOW, start)
        check_working(final)
        holds.append((signed(state[2]), final, start))
        wrong, load = False, None
        for index in frame:
            edge, msb = edges[index], state[0] >> (TRIM_BITS - 1)
            if not high["sld"][index]:
                wrong |= bool(np.interp(edge - SDO_SAMPLED, time, sdo) > level) != bool(msb)
            before, state = state, register_edge(state, int(high["sdi"][index]), bool(high["sld"][index]))
            if state[2] != before[2]:
                load = edge
            if state[0] >> (TRIM_BITS - 1) != msb:
                after = (time > edge) & (time < edge + 100e-9)
                delays += [found - edge for found in crossings(time[after], sdo[after], level)[:1]]
        loads.append(load)
        wrong_reads += wrong
        read_back += not all(high["sld"][index] for index in frame)

    codes = dict(reversed([hold[:2] for hold in holds]))
    if TRIM_LOW not in codes or TRIM_HIGH not in codes:
        raise BenchError(f"the frames never hold both end codes, {TRIM_LOW} and {TRIM_HIGH}")
    step = (codes[TRIM_HIGH] - codes[TRIM_LOW]) / (TRIM_HIGH - TRIM_LOW)
    figures = {"step_mv": step * 1e3, "codes_held": len(holds), "frames_read_back": read_back}
    if delays:
        figures["sdo_delay_ns"] = max(delays) * 1e9
    if step <= 0:
        # With the end codes at one level there are no taps to judge against, so every code counts as off.
        print(f"trim_write: VREF at code {TRIM_HIGH} is not above VREF at code {TRIM_LOW}")
        return {"code_errors": len(holds) + wrong_reads, **figures}
    deviation = [(final - codes[TRIM_LOW]) / step - (code - TRIM_LOW) for code, final, _ in holds]

    # From each load edge that changed the code until VREF stays within a tenth of a step of the next hold's value
    settle = [0.0]
    for load, (_, final, end) in zip(loads, holds[1:]):
        if load is not None:
            window = (time >= load) & (time <= end)
            outside = np.nonzero(np.abs(vref[window] - final) > SETTLE_STEPS * step)[0]
            settle.append(time[window][outside[-1]] - load if len(outside) else 0.0)

    return {"code_errors": sum(abs(value) > 0.5 for value in deviation) + wrong_reads,
            "worst_deviation_steps": max(map(abs, deviation)), "settle_us": max(settle) * 1e6, **figures}


BENCHES = {"startup": startup, "tc": tc, "psrr": psrr, "linereg": linereg, "noise": noise, "wakeup": wakeup, "supply": supply,
           "testmode": testmode, "loop": loop, "core": core, "trim_taps": trim_taps,
           "trim_steps": trim_steps,
           "trim_write": trim_write}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except NotWorking as reason:
        # No figure at all, so that the row fails as missed rather than passing on a dead circuit.
        print(f"{argv[1]}: no figure: {reason}")
        return 0
    except BenchError as reason:
        print(f"{argv[1]}: cannot measure: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
