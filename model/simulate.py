import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from model.core import ModelError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SWEEP = "temp -20 100 5"       # the tc bench's points, where the model meets the transistors
FINE_SWEEP = "temp -20 100 1"  # pnp, resistor and I3 tables, fine enough to read at 27 C
PNP_CURRENTS = (0.5e-6, 12e-6, 0.05e-6)  # total current of a group
# Under ngbehavior=hsa, which signoff's runs select, nearly every DC point of the curvature cell ends in gmin stepping,
# so VB takes a coarse grid, which a cubic spline follows to a few pA.
CURVATURE_VB = (0.90, 1.15, 0.05)
CURVATURE_VE3 = (0.5, 0.6, 0.7, 0.8, 0.9)
MISMATCH_COPIES = {"opamp": 20, "curvature": 20, "resistor": 200, "pnp": 100}
OPAMP_SEEDS = (1, 2, 3, 4, 5)  # ngspice's subcircuit expansion grows with the square of the op-amp copies, so five short runs
NETLIST_LEVELS = ("cells/bandgap.spice", "cells/bandgap_opamp.spice")

# Each string runs between two nodes of the core, and each pnp group sits on its own emitter node.
STRING_ENDS = {"rs": ("VBG", "VB"), "rg": ("VB", "VSS"), "r0": ("VB", "A"), "r1": ("A", "VBE1"), "r2": ("A", "VY"),
               "r3": ("VY", "VR3"), "rcx": ("VBE1", "VE3"), "rcy": ("VY", "VE3")}
STRING_NAMES = {"rs": r"XRS\d+", "rg": r"XRG\d+", "r0": r"XR0\d+", "r1": r"XR1\d+", "r2": r"XR2\d+", "r3": r"XR3\d+",
                "rcx": r"XRCX\d+", "rcy": r"XRCY\d+"}
PNP_EMITTERS = {"q1": "VBE1", "q2": "VR3", "q3": "VE3"}
PNP_NAMES = {"q1": r"XQ1(_\d+)?", "q2": r"XQ2(_\d+)?", "q3": r"XQ3(_\d+)?"}


# DESIGN

def read_core(schematic):
    """Each string's unit types and counts and each pnp group's units, read from the core schematic.

    A unit type is a device and its size, so a string may mix types. A string must run between its own two nodes.
    """
    lines = [line.split("$")[0].split() for line in Path(schematic).read_text().splitlines()]
    devices = [line for line in lines if line and line[0].upper().startswith("X")]

    def named(pattern):
        return [line for line in devices if re.fullmatch(pattern, line[0].upper())]

    strings = {}
    for name, pattern in STRING_NAMES.items():
        units = named(pattern)
        if not units:
            raise ModelError(f"{schematic} holds no {name.upper()} units")
        ends = Counter(node.upper() for unit in units for node in unit[1:3])
        if sorted(node for node, count in ends.items() if count == 1) != sorted(STRING_ENDS[name]):
            raise ModelError(f"{schematic}: {name.upper()} does not run from {STRING_ENDS[name][0]} to {STRING_ENDS[name][1]}")
        strings[name] = dict(Counter((unit[4], " ".join(unit[5:])) for unit in units))

    pnp_units = {}
    for name, pattern in PNP_NAMES.items():
        units = named(pattern)
        if not units or any(unit[3].upper() != PNP_EMITTERS[name] for unit in units):
            raise ModelError(f"{schematic} holds no {name.upper()} units with their emitters on {PNP_EMITTERS[name]}")
        pnp_units[name] = len(units)
    pnps = {unit[4] for name, pattern in PNP_NAMES.items() for unit in named(pattern)}
    if len(pnps) != 1:
        raise ModelError(f"{schematic} mixes pnp devices ({', '.join(sorted(pnps))}), and the model holds one")
    return {"strings": strings, "pnp_units": pnp_units, "pnp": pnps.pop()}


def resistor_kinds(design):
    """Every (device, size) unit type of the core's strings, in a fixed order."""
    return sorted({kind for string in design["strings"].values() for kind in string})


# RUNS

class Setting:
    """Where and how the model's decks run: the corner's model header, the cells' netlist, the run folder."""

    def __init__(self, folder, header, netlist, vdd, temperature, corner, mismatch=None):
        self.folder, self.header, self.netlist = (Path(path).resolve() for path in (folder, header, netlist))
        self.vdd, self.temperature, self.corner = vdd, temperature, corner
        self.mismatch = mismatch
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")

    def mismatch_header(self, seed):
        """The header with the kit's mismatch switched on and the given seed, for decks that hold many copies of a device."""
        text = self.mismatch or self.header.read_text()
        switch = r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$"
        if self.mismatch is None:
            if not re.search(switch, text):
                raise ModelError(f"{self.header} has no line .param MC_MM_SWITCH=0 to switch mismatch on")
            text = re.sub(switch, ".param MC_MM_SWITCH=1", text)
        if not re.search(r"(?im)^\.option.*\bseed\s*=\s*\d+", text):
            raise ModelError(f"{self.header} sets no seed")
        path = self.folder / f"header_mismatch_{seed}.spice"
        path.write_text(re.sub(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text))
        return path


def run_deck(setting, name, body, outputs, header=None, levels=False):
    """Write NAME.sp, run ngspice on it, and return the tables it wrote. Any error line fails the run."""
    includes = [f".include {header or setting.header}", f".include {setting.netlist}"]
    if levels:
        includes += [f".include {ROOT / level}" for level in NETLIST_LEVELS]
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([f"model {name}", *includes, *body, ".end"]) + "\n")
    for output in outputs:
        (setting.folder / output).unlink(missing_ok=True)
    log = setting.folder / f"{name}.log"
    with open(log, "w") as stream:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if finished.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {deck}: " + (errors[0].strip() if errors else f"exit {finished.returncode}"))
    return [table(setting.folder / output) for output in outputs]


def table(path):
    try:
        return measure.read_table(path)
    except measure.BenchError as reason:
        raise ModelError(str(reason)) from None


def column(data, name):
    try:
        return measure.column(data, name).real
    except measure.BenchError as reason:
        raise ModelError(str(reason)) from None


def band_rms(frequency, density, low, high):
    try:
        return float(np.sqrt(measure.band_power(frequency, density**2, low, high)))
    except measure.BenchError as reason:
        raise ModelError(str(reason)) from None


def control(*commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc"]


def pwl_of_temperature(temperatures, values):
    return "pwl(temper, " + ", ".join(f"{t:g}, {value:.9e}" for t, value in zip(temperatures, values)) + ")"


def grid(data, scale_name, inner):
    """Reshape a nested DC sweep (temperature outer, INNER inner) into a temperature by inner table."""
    temperature, scale = column(data, "v(temperature)"), column(data, scale_name)
    count = len(inner)
    if len(temperature) % count or not np.allclose(scale[:count], inner, rtol=0, atol=1e-12):
        raise ModelError(f"the sweep of {scale_name} does not repeat the expected {count} points")
    return np.round(temperature[::count], 6), count


# PNP

def pnp_group(design, name, emitter, suffix=""):
    return [f"X{name.upper()}{suffix}_{unit} 0 0 {emitter} {design['pnp']}" for unit in range(1, design["pnp_units"][name] + 1)]


def pnp_tables(setting, design):
    """VBE of Q1, the Q2 group and Q3 against the group's total current and temperature, each group on its own."""
    start, stop, step = PNP_CURRENTS
    body = ["BTEMP temperature 0 v=temper"]
    commands = []
    for name in PNP_EMITTERS:
        body += [f"IE_{name} 0 e_{name} 1u", *pnp_group(design, name, f"e_{name}")]
        commands += [f"dc IE_{name} {start} {stop} {step} {FINE_SWEEP}", f"wrdata pnp_{name}.txt v(temperature) v(e_{name})"]
    runs = run_deck(setting, "pnp", body + control(*commands), [f"pnp_{name}.txt" for name in PNP_EMITTERS])
    currents = np.arange(round((stop - start) / step) + 1) * step + start
    tables = []
    for name, data in zip(PNP_EMITTERS, runs):
        temperatures, count = grid(data, next(iter(data)), currents)
        tables.append((temperatures, currents, column(data, f"v(e_{name})").reshape(len(temperatures), count)))
    return tables


# RESISTORS

def resistor_units(setting, design):
    """One unit of each type in the core's strings against temperature, with 1 uA through it."""
    kinds = resistor_kinds(design)
    body = ["BTEMP temperature 0 v=temper"]
    for index, (device, size) in enumerate(kinds):
        body += [f"XRU{index} unit{index} 0 0 {device} {size}", f"IU{index} 0 unit{index} 1u"]
    body += control(f"dc {FINE_SWEEP}", "wrdata resistor.txt v(temperature) " + " ".join(f"v(unit{index})" for index in range(len(kinds))))
    (data,) = run_deck(setting, "resistor", body, ["resistor.txt"])
    return column(data, "v(temperature)"), {kind: column(data, f"v(unit{index})") / 1e-6 for index, kind in enumerate(kinds)}


# CURVATURE CELL

def curvature_fixture(suffix, ve3):
    """One curvature cell with VE3 held by a source, whose current is I3."""
    return [f"XCURV{suffix} vb ve3{suffix} nbias en enb vdd 0 bandgap_curvature", f"VE3{suffix} ve3{suffix} 0 {ve3}"]


def curvature_table(setting):
    """I3 against VB and temperature, with one copy of the cell for each level at which VE3 is held.

    The bias runs as in the macro. Its VBG input only releases the start-up kick, so any working level serves.
    """
    start, stop, step = CURVATURE_VB
    body = ["BTEMP temperature 0 v=temper", *opamp_bias(), "VTARGET target 0 1.23", f"VB vb 0 {start}"]
    for level, ve3 in enumerate(CURVATURE_VE3):
        body += curvature_fixture(f"_{level}", ve3)
    currents = " ".join(f"i(ve3_{level})" for level in range(len(CURVATURE_VE3)))
    body += control(f"dc VB {start} {stop} {step} {FINE_SWEEP}", f"wrdata curvature.txt v(temperature) {currents}")
    (data,) = run_deck(setting, "curvature", body, ["curvature.txt"])
    vb = np.arange(round((stop - start) / step) + 1) * step + start
    temperatures, count = grid(data, next(iter(data)), vb)
    table = np.stack([column(data, f"i(ve3_{level})").reshape(len(temperatures), count) for level in range(len(CURVATURE_VE3))], axis=-1)
    return temperatures, vb, np.array(CURVATURE_VE3), table


# OP-AMP OFFSET IN PLACE

def opamp_fixture(suffix, load):
    """The op-amp as the core sees it: inputs at VBE1, output at VBG carrying the core current.

    A behavioural servo moves VY against VBE1 until the output sits at the target VBG, so VY - VBE1 is the
    input offset that the op-amp needs in place, systematic offset and finite gain together.
    """
    return [f"XAMP{suffix} vy{suffix} vbe1 out{suffix} nbias kick en enb vdd 0 bandgap_opamp",
            f"BLOAD{suffix} out{suffix} 0 I = {load}",
            f"BSERVO{suffix} vy{suffix} vbe1 V = v(out{suffix}) - v(target)"]


def opamp_bias():
    return ["VSUP vdd 0 {vdd}", "VPD pd 0 0", "XDRV pd en enb vdd 0 bandgap_pd_driver",
            "XBIAS en enb nbias kick target vdd 0 bandgap_bias"]


def opamp_offset(setting, temperatures, vbe1, vbg, current):
    body = ["BTEMP temperature 0 v=temper", *opamp_bias(),
            f"BCM vbe1 0 V = {pwl_of_temperature(temperatures, vbe1)}",
            f"BTARGET target 0 V = {pwl_of_temperature(temperatures, vbg)}",
            *opamp_fixture("", pwl_of_temperature(temperatures, current)),
            *control(f"dc {SWEEP}", "wrdata offset.txt v(temperature) v(vy) v(vbe1) v(out)")]
    (data,) = run_deck(setting, "offset", body, ["offset.txt"], levels=True)
    found = np.round(column(data, "v(temperature)"), 6)
    if not np.array_equal(found, np.round(temperatures, 6)):
        raise ModelError("the offset run is not on the model's temperature points")
    return column(data, "v(vy)") - column(data, "v(vbe1)")


# MISMATCH

def mismatch(setting, design, operating):
    """Sigmas at 27 C of the op-amp offset, of I3, of each pnp group's VBE at its current and of one unit of each resistor type.

    Every copy of a subcircuit draws its own mismatch, so one run holds many samples. The op-amp and curvature copies
    run apart, because a deck that holds both takes longer than the two alone.
    """
    copies = MISMATCH_COPIES
    offsets, currents = [], []
    for seed in OPAMP_SEEDS:
        header = setting.mismatch_header(seed)
        body = ["BTEMP temperature 0 v=temper", *opamp_bias(), f"VCM vbe1 0 {operating['vbe1']:.9e}", f"VTARGET target 0 {operating['vbg']:.9e}"]
        for copy in range(copies["opamp"]):
            body += opamp_fixture(f"_{copy}", f"{operating['irs']:.9e}")
        body += control("dc temp 27 27 1", "wrdata mismatch_opamp.txt " + " ".join(f"v(vy_{copy})" for copy in range(copies["opamp"])))
        (opamp,) = run_deck(setting, f"mismatch_opamp_{seed}", body, ["mismatch_opamp.txt"], header=header, levels=True)
        offsets += [column(opamp, f"v(vy_{copy})")[0] - operating["vbe1"] for copy in range(copies["opamp"])]

        body = ["BTEMP temperature 0 v=temper", *opamp_bias(), f"VTARGET target 0 {operating['vbg']:.9e}", f"VB vb 0 {operating['vb']:.9e}"]
        for copy in range(copies["curvature"]):
            body += curvature_fixture(f"_{copy}", f"{operating['ve3']:.9e}")
        names = " ".join(f"i(ve3_{copy})" for copy in range(copies["curvature"]))
        body += control("dc temp 27 27 1", f"wrdata mismatch_curvature.txt {names}")
        (curvature,) = run_deck(setting, f"mismatch_curvature_{seed}", body, ["mismatch_curvature.txt"], header=header)
        currents += [column(curvature, f"i(ve3_{copy})")[0] for copy in range(copies["curvature"])]

    kinds = resistor_kinds(design)
    body = ["BTEMP temperature 0 v=temper"]
    nodes = []
    for index, (device, size) in enumerate(kinds):
        for copy in range(copies["resistor"]):
            body += [f"XRU{index}_{copy} unit{index}_{copy} 0 0 {device} {size}", f"IU{index}_{copy} 0 unit{index}_{copy} 1u"]
            nodes.append(f"v(unit{index}_{copy})")
    for name in PNP_EMITTERS:
        for copy in range(copies["pnp"]):
            body += [f"IE_{name}_{copy} 0 e_{name}_{copy} {operating[f'i{name}']:.9e}",
                     *pnp_group(design, name, f"e_{name}_{copy}", f"_{copy}")]
            nodes.append(f"v(e_{name}_{copy})")
    body += control("dc temp 27 27 1", "wrdata mismatch_core.txt " + " ".join(nodes))
    (core,) = run_deck(setting, "mismatch_core", body, ["mismatch_core.txt"], header=setting.mismatch_header(1))

    def sample(prefix, count):
        return np.array([column(core, f"v({prefix}_{copy})")[0] for copy in range(count)])

    vbe = {name: sample(f"e_{name}", copies["pnp"]) for name in PNP_EMITTERS}
    units = {kind: sample(f"unit{index}", copies["resistor"]) for index, kind in enumerate(kinds)}
    for name, values in [("op-amp offset", offsets), ("I3", currents), *((f"{name.upper()} VBE", values) for name, values in vbe.items())]:
        if np.std(values) == 0:
            raise ModelError(f"the {name} copies show no mismatch, so the kit's mismatch did not switch on")
    # A type that the kit gives no mismatch term would count as perfect, so it stops the model until a cited figure stands in.
    for (device, size), values in units.items():
        if np.std(values) == 0:
            raise ModelError(f"the kit gives {device} {size} no mismatch, so its strings need a cited matching figure")
    return {"offset": np.std(offsets, ddof=1), "i3": np.std(currents, ddof=1),
            **{name: np.std(values, ddof=1) for name, values in vbe.items()},
            "resistor_unit": {kind: np.std(values, ddof=1) / np.mean(values) for kind, values in units.items()}}


# MACRO

def macro_sources():
    return ["VSUP vsup 0 dc {vdd} ac 0", "VPD pd_drive 0 0", "VTM1 tm1_drive 0 0", "VTM0 tm0_drive 0 0",
            "XDUT vdd_pin 0 pd tm1 tm0 vref atest bandgap", f".include {ROOT / 'benches/harness.spice'}"]


def macro_vref(setting):
    """The whole macro's VREF over the tc bench's temperatures."""
    body = ["BTEMP temperature 0 v=temper", *macro_sources(),
            *control(f"dc {SWEEP}", "wrdata macro.txt v(temperature) v(vref)")]
    (data,) = run_deck(setting, "macro", body, ["macro.txt"], levels=True)
    return column(data, "v(temperature)"), column(data, "v(vref)")


def macro_offset_gain(setting, step=1e-3):
    """dVREF/dVos of the whole macro at 27 C, with a source in series with the op-amp's VBE1 input.

    The macro's own levels are copied into the run folder with that source added, so the cells stay untouched.
    """
    text = (ROOT / NETLIST_LEVELS[0]).read_text()
    amplifier = re.compile(r"(?m)^XAMP VY VBE1 ")
    if len(amplifier.findall(text)) != 1:
        raise ModelError(f"{NETLIST_LEVELS[0]} has no single line XAMP VY VBE1, where the offset source goes")
    levels = setting.folder / "bandgap_offset_source.spice"
    levels.write_text(amplifier.sub("VOS VBE1S VBE1 0\nXAMP VY VBE1S ", text))
    body = [f".include {levels}", f".include {ROOT / NETLIST_LEVELS[1]}", *macro_sources(),
            *control("option temp=27", f"dc v.xdut.xbody.vos {-step} {step} {step}", "wrdata offset_gain.txt v(vref)")]
    (data,) = run_deck(setting, "offset_gain", body, ["offset_gain.txt"])
    vos, vref = column(data, next(iter(data))), column(data, "v(vref)")
    if len(vref) != 3 or not np.isclose(vos[-1] - vos[0], 2 * step):
        raise ModelError("the offset sweep of the macro did not give its three points")
    return (vref[-1] - vref[0]) / (vos[-1] - vos[0])


NOISE_GROUPS = {"opamp": r"\.xamp\.", "curvature": r"\.xcurv\.", "resistors": r"^onoise_r\..*\.xcore\.", "pnp": r"^onoise_q\..*\.xcore\.",
                "filter": r"\.xfilt\."}


def macro_noise(setting):
    """Noise at VBG by contributor, and the output impedance at VREF that gives Rd0 and the load capacitance.

    Like the noise bench, it raises measure.NotWorking unless the macro settles in its working window.
    """
    body = [*macro_sources(), "IPROBE 0 vref dc 0 ac 1",
            *control("op", "wrdata noise_op.txt v(vref)", "ac dec 10 0.1 1meg", "wrdata zout.txt v(vref)",
                     "noise v(xdut.vbg) VSUP dec 10 0.1 1meg 1", "setplot noise1", "wrdata noise_vbg.txt all")]
    operating, impedance, noise = run_deck(setting, "noise", body, ["noise_op.txt", "zout.txt", "noise_vbg.txt"], levels=True)
    measure.check_working(column(operating, "v(vref)")[0])

    # wrdata all repeats the frequency scale as a vector, which read_table pairs into one complex column.
    frequency = column(noise, "frequency")
    names = [name for name in noise if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names if any(other != name and other.startswith(name) and other[len(name)] in "._" for other in names)]
    if not totals:
        raise ModelError("the noise run holds no device contributions")
    power = {name: column(noise, name) ** 2 for name in totals}
    spectrum = column(noise, "onoise_spectrum") ** 2
    if not np.allclose(sum(power.values()), spectrum, rtol=0.01):
        raise ModelError("the device contributions do not add up to the noise run's total")
    groups = {group: sum((power[name] for name in totals if re.search(pattern, name)), np.zeros_like(frequency))
              for group, pattern in NOISE_GROUPS.items()}
    grouped = [name for name in totals if any(re.search(pattern, name) for pattern in NOISE_GROUPS.values())]
    groups["other"] = sum((power[name] for name in totals if name not in grouped), np.zeros_like(frequency))
    return {"frequency": frequency, "vbg_power": groups, "impedance_frequency": column(impedance, "frequency"),
            "impedance": measure.column(impedance, "v(vref)")}
