import argparse
import math
import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np

from model import core, simulate, trim
from model.core import ModelError
from tester import conditions, procedure

LOW_BAND, WIDE_BAND = (0.1, 10.0), (10.0, 100e3)
REFERENCE_TEMPERATURE = 27.0
STEPS = {"vos": 1e-4, "vbe": 1e-4, "i3": 1e-9, "resistor": 1e-3}


# SETTINGS

def bench_setting():
    """The corner that signoff runs the model bench at. A mismatch sample also keeps its own header for the macro."""
    try:
        folder, header = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"])
        place = (os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
        seed = os.environ["SIGNOFF_SEED"]
    except KeyError as name:
        raise ModelError(f"{name} is not set, so this is not a signoff run; use --standalone") from None
    if not seed:
        return simulate.Setting(folder, header, *place)
    # The tables are the nominal devices', so they run on the same header with mismatch switched off.
    switch = r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$"
    text = header.read_text()
    if not re.search(switch, text):
        raise ModelError(f"{header} is a sample's header with no line .param MC_MM_SWITCH=1")
    nominal = folder / "header_nominal.spice"
    nominal.write_text(re.sub(switch, ".param MC_MM_SWITCH=0", text))
    return simulate.Setting(folder, nominal, *place, sample=header)


def standalone_setting(folder, seed=None):
    """Typical corner, 1.8 V, 27 C, on the kit's library and the schematics, with no signoff run around it.

    A seed adds the header of that mismatch sample. ngspice draws another sample for the same seed under
    ngbehavior=hsa, which signoff's runs select, so a sample's runs select it too.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        raise ModelError(f"{kit} is missing; set PDK_ROOT")
    header = folder / "header.spice"
    lines = ".option seed=1\n.temp 27\n.param vdd=1.8\n"
    header.write_text(f".lib {kit} tt\n{lines}")
    sample = init = None
    if seed is not None:
        sample = folder / f"header_sample_{seed}.spice"
        sample.write_text(f".lib {kit} tt_mm\n{lines.replace('seed=1', f'seed={seed}')}")
        init = folder
        (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    config = tomllib.loads((simulate.ROOT / "signoff/bandgap.toml").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {simulate.ROOT / 'cells' / cell}.spice\n" for cell in config["library"]["cells"]))
    return simulate.Setting(folder, header, netlist, 1.8, 27.0, "tt", mismatch=f".lib {kit} tt_mm\n{lines}", sample=sample, init=init)


# MODEL

def read_design():
    design = simulate.read_core(simulate.ROOT / "cells/bandgap_core.spice")
    design["trim"] = simulate.read_trim(simulate.ROOT / "cells/bandgap_trim.spice")
    return design


def nominal_devices(setting, design):
    q1, q2, q3 = (core.Pnp(*table) for table in simulate.pnp_tables(setting, design))
    return core.Devices(q1, q2, q3, core.Curvature(*simulate.curvature_table(setting)))


def code_index(code):
    return code - procedure.CODE_MIN


def vref_model(setting):
    design = read_design()
    devices = nominal_devices(setting, design)
    resistor_temperatures, units = simulate.resistor_units(setting, design)

    def units_at(temperature):
        return {kind: float(np.interp(temperature, resistor_temperatures, values)) for kind, values in units.items()}

    def string_value(string, unit):
        return sum(count * unit[kind] for kind, count in string.items())

    def resistors_at(temperature):
        unit = units_at(temperature)
        value = {name: string_value(string, unit) for name, string in design["strings"].items()}
        trim_string = sum(unit[kind] for kind in design["trim"]["units"])
        return core.Resistors(**value, trim=trim_string, rt_share=string_value(design["rt"], unit) / value["rs"])

    def fractions_at(temperature):
        unit = units_at(temperature)
        return core.tap_fractions([unit[kind] for kind in design["trim"]["units"]], *design["trim"]["taps"])

    # Ideal op-amp first, for the operating point at which the op-amp's own offset is taken.
    temperatures = simulate.sweep_temperatures()
    ideal = [core.solve_core(devices, resistors_at(t), 0.0, t) for t in temperatures]
    vos = simulate.opamp_offset(setting, temperatures, [point["vbe1"] for point in ideal], [point["vbg"] for point in ideal],
                                [point["irs"] for point in ideal])

    def vos_at(temperature):
        return float(np.interp(temperature, temperatures, vos))

    solved = trim.temperatures_needed(temperatures)
    points = core.core_curve(devices, resistors_at, vos_at, solved)
    atest = simulate.atest_errors(setting, solved, [point["vbe1"] for point in points], [point["vr3"] for point in points])
    die = trim.Die(solved, points, [fractions_at(t) for t in solved], atest)
    return {"design": design, "devices": devices, "units_at": units_at, "resistors_at": resistors_at, "vos_at": vos_at,
            "fractions_at": fractions_at, "atest": atest, "temperatures": temperatures, "die": die, "vref": die.curve(temperatures, 0)}


def spread(setting, model):
    """One-sigma VREF at code 0 from the offset, I3, VBE and string sigmas, each through the full gain of the solved core."""
    devices, design, t = model["devices"], model["design"], REFERENCE_TEMPERATURE
    resistors, vos = model["resistors_at"](t), model["vos_at"](t)
    fraction = model["fractions_at"](t)[code_index(0)]
    operating = core.solve_core(devices, resistors, vos, t)
    sigmas = simulate.mismatch(setting, design, operating)

    def vref(offset=vos, shifts=None, factors=None):
        point = core.solve_core(devices.shifted(**(shifts or {})), resistors.scaled(**(factors or {})), offset, t)
        return core.tap_vref(point, fraction)

    offset_gain = core.sensitivity(lambda value: vref(offset=value), vos, STEPS["vos"])
    contributions = [(offset_gain, sigmas["offset"]),
                     (core.sensitivity(lambda value: vref(shifts={"i3": value}), 0.0, STEPS["i3"]), sigmas["i3"])]
    for name in ("q1", "q2", "q3"):
        contributions.append((core.sensitivity(lambda value: vref(shifts={name: value}), 0.0, STEPS["vbe"]), sigmas[name]))
    unit = model["units_at"](t)
    strings = {**design["strings"], "trim": dict(Counter(design["trim"]["units"]))}
    for name, string in strings.items():
        gain = core.sensitivity(lambda value: vref(factors={name: math.exp(value)}), 0.0, STEPS["resistor"])
        sigma = core.string_sigma([(count, unit[kind], sigmas["resistor_unit"][kind]) for kind, count in string.items()])
        contributions.append((gain, sigma))

    # The tap's own share of the trim string, whose gain is the drop across RT'.
    tap = design["trim"]["taps"][0] + code_index(0)
    below, above = (Counter(part) for part in (design["trim"]["units"][:tap], design["trim"]["units"][tap:]))
    contributions.append((operating["vbg"] - operating["vrtl"],
                          core.tap_sigma(*([(count, unit[kind], sigmas["resistor_unit"][kind]) for kind, count in part.items()]
                                           for part in (below, above)))))
    return {"sigma": core.linear_sigma(contributions), "offset_gain": offset_gain, "offset_sigma": sigmas["offset"],
            "i3": operating["i3"], "i3_sigma": sigmas["i3"]}


def noise(setting):
    """The code-0 tap's noise by contributor, then the Rd0/C low-pass with the DAC load, as VREF sees it."""
    run = simulate.macro_noise(setting)
    frequency, impedance = run["impedance_frequency"], run["impedance"]
    # A current into VREF passes Rd0 and then the tap's own source resistance, the tree's and the string's.
    source = run["tap_impedance"].real[0]
    rd0 = impedance.real[0] - source
    # Below the op-amp's own output pole, VREF's admittance is 1/(Rd0 + source) + j w C.
    band = (frequency >= 100) & (frequency <= 10e3)
    capacitance = float(np.median((1 / impedance[band]).imag / (2 * math.pi * frequency[band])))
    groups = {name: np.sqrt(power) for name, power in run["tap_power"].items() if name != "filter"}
    tap_density = np.sqrt(sum(power for name, power in run["tap_power"].items() if name != "filter"))
    vref_density = core.vref_density(run["frequency"], tap_density, rd0, capacitance, setting.temperature, source)
    gain = np.abs(core.filter_response(run["frequency"], rd0 + source, capacitance))
    columns = {"total": vref_density, **{name: density * gain for name, density in groups.items()},
               "filter": gain * math.sqrt(4 * core.BOLTZMANN * (setting.temperature + core.KELVIN) * rd0)}
    return {"frequency": run["frequency"], "columns": columns, "rd0": rd0, "source": source, "capacitance": capacitance,
            "density_1khz": float(simulate.measure.at_frequency(run["frequency"], vref_density, 1e3)),
            "low_band": simulate.band_rms(run["frequency"], vref_density, *LOW_BAND),
            "wide_band": simulate.band_rms(run["frequency"], vref_density, *WIDE_BAND)}


# ONE TRANSISTOR SAMPLE

def sample_die(setting):
    """The die of the mismatch sample that the setting's own header draws, from that sample's values in the macro.

    At each temperature each pnp table is shifted onto the sample's VBE at its own current and the I3 table onto its
    own I3, and the strings, the trim string's tap fractions and the offset in place are the sample's. The core is
    then solved by the model's equations, so the die reads none of the macro's VREF. The test mux's path errors are
    nominal, at the sample's own VBE1 and VR3.
    """
    design = read_design()
    devices = nominal_devices(setting, design)
    state = simulate.sample_state(setting)
    points = []
    for index, t in enumerate(state["temperature"]):
        value = {name: values[index] for name, values in state.items() if name != "fractions"}
        shifts = {name: value[emitter] - getattr(devices, name).vbe(value[f"i{name}"], t)
                  for name, emitter in (("q1", "vbe1"), ("q2", "vr3"), ("q3", "ve3"))}
        shifts["i3"] = value["i3"] - devices.curvature.current(value["vb"], value["ve3"], t)
        rs = value["rt"] + value["rs_lower"]
        resistors = core.Resistors(rs=rs, **{name: value[name] for name in ("rg", "r0", "r1", "r2", "r3", "rcx", "rcy", "trim")},
                                   rt_share=value["rt"] / rs)
        points.append(core.solve_core(devices.shifted(**shifts), resistors, value["vos"], t))
    atest = simulate.atest_errors(setting, state["temperature"], state["vbe1"], state["vr3"])
    return trim.Die(state["temperature"], points, state["fractions"], atest), state


def predict_sample(setting):
    die, state = sample_die(setting)
    sweep = simulate.sweep_temperatures()
    row = trim.summary(die, sweep)
    model_vref = die.curve(state["temperature"], 0)
    at_27 = dict(zip(np.round(state["temperature"], 6), state["vos"]))[trim.INSERTIONS[0]]
    # Named as the trim bench names its figures, so that a sample's prediction and its transistor run pair by name.
    return {"tc_trimmed_ppm": row["tc_trimmed_ppm"], "tc_untrimmed_ppm": row["tc_untrimmed_ppm"],
            **{conditions.choice_name(start, pattern): code for (start, pattern), code in row["codes"].items()},
            "clamped_choices": row["clamped"], "code_chosen": row["code"], "vos_27c_uv": at_27 * 1e6,
            "sample_error_uv": float(np.max(np.abs(model_vref - state["vref"]))) * 1e6}


# MODEL SAMPLES

def mismatch_spread(setting, model):
    """The simulated copies' departures from their mean at every temperature that a die is solved at, and the
    resistor units' sigmas."""
    temperatures = trim.temperatures_needed(model["temperatures"])
    runs = simulate.mismatch_runs(setting, model["design"], temperatures, [model["die"].point(t) for t in temperatures])
    return {"temperature": runs["temperature"], **{name: runs[name] - np.mean(runs[name], axis=0) for name in ("offset", "i3", "q1", "q2", "q3")},
            "resistor_unit": {kind: np.std(values, ddof=1) / np.mean(values) for kind, values in runs["units"].items()}}


def trim_samples(setting, count, seed):
    """COUNT dies drawn from the model's spread with a fixed seed, each trimmed as the trim bench trims the transistors."""
    model = vref_model(setting)
    spread_of_devices = mismatch_spread(setting, model)
    rng = np.random.default_rng(seed)
    rows = [trim.summary(trim.draw_die(rng, model, spread_of_devices, model["temperatures"]), model["temperatures"]) for _ in range(count)]
    columns = {"sample": np.arange(1, count + 1), **{name: [row[name] for row in rows] for name in rows[0] if name != "codes"}}
    write_columns(setting.folder / "trim_samples.txt", columns)
    figures = {"samples": count}
    for name in ("code", "tc_untrimmed_ppm", "tc_trimmed_ppm"):
        figures |= {f"{name}_{statistic}": value for statistic, value in trim.statistics(columns[name]).items()}
    figures |= {"near_end": sum(map(trim.near_end, rows)), "clamped": sum(row["clamped"] > 0 for row in rows),
                "split_codes": sum(row["code_low"] != row["code_high"] for row in rows)}
    return figures, Counter(columns["code"])


# OUTPUT

def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(setting, compare, nominal=False):
    model = vref_model(setting)
    temperatures, vref, die = model["temperatures"], model["vref"], model["die"]
    cold, hot = trim.INSERTIONS
    step = {t: die.vref(t, 1) - die.vref(t, 0) for t in trim.INSERTIONS}
    trimmed = trim.summary(die, temperatures)
    figures = {"vref_27c_mv": die.vref(REFERENCE_TEMPERATURE, 0) * 1e3, "tc_ppm": core.box_tc_ppm(temperatures, vref),
               "step_27c_mv": step[REFERENCE_TEMPERATURE] * 1e3, "slope_per_step_uv": (step[hot] - step[cold]) / (hot - cold) * 1e6,
               "code_chosen": trimmed["code"], "tc_trimmed_ppm": trimmed["tc_trimmed_ppm"]}
    columns = {"temperature": temperatures, "vref_model": vref}
    if compare:
        macro_temperatures, macro = simulate.macro_vref(setting)
        error, _ = core.worst_error(temperatures, vref, macro_temperatures, macro)
        figures["max_error_mv"] = error * 1e3
        columns["vref_macro"] = [dict(zip(np.round(macro_temperatures, 6), macro))[t] for t in np.round(temperatures, 6)]
    write_columns(setting.folder / "model_vref.txt", columns)
    if nominal:
        return figures

    sigma = spread(setting, model)
    figures.update({"vref_sigma_mv": sigma["sigma"] * 1e3, "offset_sigma_mv": sigma["offset_sigma"] * 1e3,
                    "offset_gain": sigma["offset_gain"], "vos_27c_uv": model["vos_at"](REFERENCE_TEMPERATURE) * 1e6,
                    "i3_27c_ua": sigma["i3"] * 1e6, "i3_sigma_na": sigma["i3_sigma"] * 1e9})
    if compare:
        figures["macro_offset_gain"] = simulate.macro_offset_gain(setting)

    # Like the noise bench, no noise figure unless the macro settles in its working window.
    try:
        output = noise(setting)
    except simulate.measure.NotWorking as reason:
        print(f"model: no noise figures: {reason}")
        return figures
    write_columns(setting.folder / "model_noise.txt", {"frequency": output["frequency"], **output["columns"]})
    figures.update({"noise_1khz_nv": output["density_1khz"] * 1e9, "noise_0p1_10hz_uv": output["low_band"] * 1e6,
                    "noise_10hz_100khz_uv": output["wide_band"] * 1e6, "rd0_kohm": output["rd0"] / 1e3,
                    "tap_source_kohm": output["source"] / 1e3, "load_pf": output["capacitance"] * 1e12})
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Vref(T), spread, noise and trim of the bandgap, built from block simulations.")
    parser.add_argument("--standalone", metavar="FOLDER", help="run at typical on the kit and the schematics, outside signoff, in FOLDER")
    parser.add_argument("--window", nargs=2, type=float, metavar=("LOW", "HIGH"), help="fail unless Vref at 27 C lies within LOW to HIGH mV")
    parser.add_argument("--sample", type=int, metavar="SEED", help="with --standalone: predict the trim of the transistors' mismatch sample SEED")
    parser.add_argument("--trim-samples", type=int, metavar="COUNT", help="with --standalone: trim COUNT dies drawn from the model's sigmas")
    parser.add_argument("--seed", type=int, default=1, help="the draw of --trim-samples (default 1)")
    parser.add_argument("--nominal", action="store_true", help="Vref(T) and the trim of the nominal die alone, without the spread and the noise")
    arguments = parser.parse_args(argv[1:])
    if (arguments.sample is not None or arguments.trim_samples) and not arguments.standalone:
        parser.error("--sample and --trim-samples run with --standalone; under signoff a sample's seed comes from its run")
    histogram = None
    try:
        if arguments.standalone:
            setting = standalone_setting(arguments.standalone, arguments.sample)
        else:
            setting = bench_setting()
        if setting.sample:
            figures = predict_sample(setting)
        elif arguments.trim_samples:
            figures, histogram = trim_samples(setting, arguments.trim_samples, arguments.seed)
        else:
            figures = run(setting, compare=not arguments.standalone, nominal=arguments.nominal)
    except ModelError as reason:
        print(f"model: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if histogram:
        print("codes: " + ", ".join(f"{code:+d} x {histogram[code]}" for code in sorted(histogram)))
    if arguments.window:
        low, high = arguments.window
        if not low <= figures["vref_27c_mv"] <= high:
            print(f"model: Vref at 27 C is {figures['vref_27c_mv']:.1f} mV, outside {low:g} to {high:g} mV", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
