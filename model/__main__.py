import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import core, simulate
from model.core import ModelError

LOW_BAND, WIDE_BAND = (0.1, 10.0), (10.0, 100e3)
REFERENCE_TEMPERATURE = 27.0
STEPS = {"vos": 1e-4, "vbe": 1e-4, "i3": 1e-9, "resistor": 1e-3}


# SETTINGS

def bench_setting():
    """The corner that signoff runs the model bench at."""
    try:
        return simulate.Setting(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as name:
        raise ModelError(f"{name} is not set, so this is not a signoff run; use --standalone") from None


def standalone_setting(folder):
    """Typical corner, 1.8 V, 27 C, on the kit's library and the schematics, with no signoff run around it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        raise ModelError(f"{kit} is missing; set PDK_ROOT")
    header = folder / "header.spice"
    lines = ".option seed=1\n.temp 27\n.param vdd=1.8\n"
    header.write_text(f".lib {kit} tt\n{lines}")
    config = tomllib.loads((simulate.ROOT / "signoff/bandgap.toml").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {simulate.ROOT / 'cells' / cell}.spice\n" for cell in config["library"]["cells"]))
    return simulate.Setting(folder, header, netlist, 1.8, 27.0, "tt", mismatch=f".lib {kit} tt_mm\n{lines}")


# MODEL

def vref_model(setting):
    design = simulate.read_core(simulate.ROOT / "cells/bandgap_core.spice")
    q1, q2, q3 = (core.Pnp(*table) for table in simulate.pnp_tables(setting, design))
    devices = core.Devices(q1, q2, q3, core.Curvature(*simulate.curvature_table(setting)))
    resistor_temperatures, units = simulate.resistor_units(setting, design)

    def units_at(temperature):
        return {kind: float(np.interp(temperature, resistor_temperatures, values)) for kind, values in units.items()}

    def resistors_at(temperature):
        unit = units_at(temperature)
        strings = design["strings"].items()
        return core.Resistors(**{name: sum(count * unit[kind] for kind, count in string.items()) for name, string in strings})

    # Ideal op-amp first, for the operating point at which the op-amp's own offset is taken.
    temperatures = np.arange(-20.0, 100.0 + 1, 5.0)
    ideal = [core.solve_core(devices, resistors_at(t), 0.0, t) for t in temperatures]
    vos = simulate.opamp_offset(setting, temperatures, [point["vbe1"] for point in ideal], [point["vbg"] for point in ideal],
                                [point["irs"] for point in ideal])

    def vos_at(temperature):
        return float(np.interp(temperature, temperatures, vos))

    vref = core.vref_curve(devices, resistors_at, vos_at, temperatures)
    return {"design": design, "devices": devices, "units_at": units_at, "resistors_at": resistors_at, "vos_at": vos_at,
            "temperatures": temperatures, "vref": vref}


def spread(setting, model):
    """One-sigma VBG from the offset, I3, VBE and string sigmas, each through the full gain of the solved core."""
    devices, design, t = model["devices"], model["design"], REFERENCE_TEMPERATURE
    resistors, vos = model["resistors_at"](t), model["vos_at"](t)
    operating = core.solve_core(devices, resistors, vos, t)
    sigmas = simulate.mismatch(setting, design, operating)

    def vbg(offset=vos, shifts=None, factors=None):
        return core.solve_core(devices.shifted(**(shifts or {})), resistors.scaled(**(factors or {})), offset, t)["vbg"]

    offset_gain = core.sensitivity(lambda value: vbg(offset=value), vos, STEPS["vos"])
    contributions = [(offset_gain, sigmas["offset"]),
                     (core.sensitivity(lambda value: vbg(shifts={"i3": value}), 0.0, STEPS["i3"]), sigmas["i3"])]
    for name in ("q1", "q2", "q3"):
        contributions.append((core.sensitivity(lambda value: vbg(shifts={name: value}), 0.0, STEPS["vbe"]), sigmas[name]))
    unit = model["units_at"](t)
    for name, string in design["strings"].items():
        gain = core.sensitivity(lambda value: vbg(factors={name: math.exp(value)}), 0.0, STEPS["resistor"])
        sigma = core.string_sigma([(count, unit[kind], sigmas["resistor_unit"][kind]) for kind, count in string.items()])
        contributions.append((gain, sigma))
    return {"sigma": core.linear_sigma(contributions), "offset_gain": offset_gain, "offset_sigma": sigmas["offset"],
            "i3": operating["i3"], "i3_sigma": sigmas["i3"]}


def noise(setting):
    """VBG's noise by contributor, then the Rd0/C low-pass with the DAC load, as VREF sees it."""
    run = simulate.macro_noise(setting)
    frequency, impedance = run["impedance_frequency"], run["impedance"]
    rd0 = impedance.real[0]
    # Below the op-amp's own output pole, VREF's admittance is 1/Rd0 + j w C.
    band = (frequency >= 100) & (frequency <= 10e3)
    capacitance = float(np.median((1 / impedance[band]).imag / (2 * math.pi * frequency[band])))
    groups = {name: np.sqrt(power) for name, power in run["vbg_power"].items() if name != "filter"}
    vbg_density = np.sqrt(sum(power for name, power in run["vbg_power"].items() if name != "filter"))
    vref_density = core.vref_density(run["frequency"], vbg_density, rd0, capacitance, setting.temperature)
    gain = np.abs(core.filter_response(run["frequency"], rd0, capacitance))
    columns = {"total": vref_density, **{name: density * gain for name, density in groups.items()},
               "filter": gain * math.sqrt(4 * core.BOLTZMANN * (setting.temperature + core.KELVIN) * rd0)}
    return {"frequency": run["frequency"], "columns": columns, "rd0": rd0, "capacitance": capacitance,
            "density_1khz": float(simulate.measure.at_frequency(run["frequency"], vref_density, 1e3)),
            "low_band": simulate.band_rms(run["frequency"], vref_density, *LOW_BAND),
            "wide_band": simulate.band_rms(run["frequency"], vref_density, *WIDE_BAND)}


# OUTPUT

def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(setting, compare):
    model = vref_model(setting)
    temperatures, vref = model["temperatures"], model["vref"]
    figures = {"vref_27c_mv": core.at_temperature(temperatures, vref, REFERENCE_TEMPERATURE) * 1e3,
               "tc_ppm": core.box_tc_ppm(temperatures, vref)}
    columns = {"temperature": temperatures, "vref_model": vref}
    if compare:
        macro_temperatures, macro = simulate.macro_vref(setting)
        error, _ = core.worst_error(temperatures, vref, macro_temperatures, macro)
        figures["max_error_mv"] = error * 1e3
        columns["vref_macro"] = [dict(zip(np.round(macro_temperatures, 6), macro))[t] for t in np.round(temperatures, 6)]
    write_columns(setting.folder / "model_vref.txt", columns)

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
                    "load_pf": output["capacitance"] * 1e12})
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Vref(T), spread and noise of the bandgap, built from block simulations.")
    parser.add_argument("--standalone", metavar="FOLDER", help="run at typical on the kit and the schematics, outside signoff, in FOLDER")
    parser.add_argument("--window", nargs=2, type=float, metavar=("LOW", "HIGH"), help="fail unless Vref at 27 C lies within LOW to HIGH mV")
    arguments = parser.parse_args(argv[1:])
    try:
        setting = standalone_setting(arguments.standalone) if arguments.standalone else bench_setting()
        figures = run(setting, compare=not arguments.standalone)
    except ModelError as reason:
        print(f"model: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.window:
        low, high = arguments.window
        if not low <= figures["vref_27c_mv"] <= high:
            print(f"model: Vref at 27 C is {figures['vref_27c_mv']:.1f} mV, outside {low:g} to {high:g} mV", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
