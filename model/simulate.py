import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.core import ModelError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SWEEP = "temp -20 100 5"       # the tc bench's points, where the model meets the transistors
FINE_SWEEP = "temp -20 100 1"  # pnp and resistor tables, fine enough to read at 27 C
PNP_CURRENTS = (1e-6, 8e-6, 0.05e-6)
MISMATCH_COPIES = {"opamp": 20, "resistor": 200, "pnp": 100}
OPAMP_SEEDS = (1, 2, 3, 4, 5)  # ngspice's subcircuit expansion grows with the square of the op-amp copies, so five short runs
NETLIST_LEVELS = ("cells/bandgap.spice", "cells/bandgap_opamp.spice")


# DESIGN

def read_core(schematic):
    """Unit counts and device lines of the core schematic, so that the model follows the drawn design."""
    lines = [line.split() for line in Path(schematic).read_text().splitlines() if line.strip() and not line.startswith("*")]
    devices = [line for line in lines if line[0].upper().startswith("X")]

    def named(prefix):
        return [line for line in devices if re.fullmatch(prefix, line[0].upper())]

    units = {name: len(named(rf"XR{digit}\d\d")) for name, digit in (("r0", 0), ("r1", 1), ("r2", 2), ("r3", 3))}
    q1, q2 = named(r"XQ1"), named(r"XQ2_\d+")
    if min(units.values()) == 0 or len(q1) != 1 or not q2:
        raise ModelError(f"{schematic} does not hold R0 to R3 units, one Q1 and the Q2 units")
    resistor = named(r"XR0\d\d")[0]
    return {"units": units, "q2_units": len(q2), "pnp": q1[0][4], "resistor": resistor[4], "resistor_size": " ".join(resistor[5:])}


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

def pnp_tables(setting, design):
    start, stop, step = PNP_CURRENTS
    q2_units = [f"XQ2_{unit} 0 0 e2 {design['pnp']}" for unit in range(1, design["q2_units"] + 1)]
    body = ["BTEMP temperature 0 v=temper", "IE1 0 e1 1u", f"XQ1 0 0 e1 {design['pnp']}", "IE2 0 e2 1u", *q2_units,
            *control(f"dc IE1 {start} {stop} {step} {FINE_SWEEP}", "wrdata pnp_q1.txt v(temperature) v(e1)",
                     f"dc IE2 {start} {stop} {step} {FINE_SWEEP}", "wrdata pnp_q2.txt v(temperature) v(e2)")]
    q1_data, q2_data = run_deck(setting, "pnp", body, ["pnp_q1.txt", "pnp_q2.txt"])
    currents = np.arange(round((stop - start) / step) + 1) * step + start
    tables = []
    for data, node in ((q1_data, "v(e1)"), (q2_data, "v(e2)")):
        scale = next(iter(data))
        temperatures, count = grid(data, scale, currents)
        tables.append((temperatures, currents, column(data, node).reshape(len(temperatures), count)))
    return tables


# RESISTORS

def resistor_unit(setting, design):
    """One core resistor unit against temperature, with 1 uA through it."""
    body = ["BTEMP temperature 0 v=temper", f"XRU unit 0 0 {design['resistor']} {design['resistor_size']}", "IU 0 unit 1u",
            *control(f"dc {FINE_SWEEP}", "wrdata resistor.txt v(temperature) v(unit)")]
    (data,) = run_deck(setting, "resistor", body, ["resistor.txt"])
    return column(data, "v(temperature)"), column(data, "v(unit)") / 1e-6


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
    """Sigmas of the op-amp offset, of VBE1 and VBE2 at their currents, and of one resistor unit, at 27 C.

    Every copy of a subcircuit draws its own mismatch, so one run holds many samples.
    """
    copies = MISMATCH_COPIES
    offsets = []
    for seed in OPAMP_SEEDS:
        body = ["BTEMP temperature 0 v=temper", *opamp_bias(), f"VCM vbe1 0 {operating['vbe1']:.9e}", f"VTARGET target 0 {operating['vbg']:.9e}"]
        for copy in range(copies["opamp"]):
            body += opamp_fixture(f"_{copy}", f"{operating['i1'] + operating['i2']:.9e}")
        body += control("dc temp 27 27 1", "wrdata mismatch_opamp.txt " + " ".join(f"v(vy_{copy})" for copy in range(copies["opamp"])))
        (opamp,) = run_deck(setting, f"mismatch_opamp_{seed}", body, ["mismatch_opamp.txt"], header=setting.mismatch_header(seed), levels=True)
        offsets += [column(opamp, f"v(vy_{copy})")[0] - operating["vbe1"] for copy in range(copies["opamp"])]
    offsets = np.array(offsets)

    body = ["BTEMP temperature 0 v=temper"]
    for copy in range(copies["resistor"]):
        body += [f"XRU{copy} unit{copy} 0 0 {design['resistor']} {design['resistor_size']}", f"IU{copy} 0 unit{copy} 1u"]
    for copy in range(copies["pnp"]):
        body += [f"IE1_{copy} 0 e1_{copy} {operating['i1']:.9e}", f"XQ1_{copy} 0 0 e1_{copy} {design['pnp']}",
                 f"IE2_{copy} 0 e2_{copy} {operating['i2']:.9e}"]
        body += [f"XQ2_{copy}_{unit} 0 0 e2_{copy} {design['pnp']}" for unit in range(design["q2_units"])]
    nodes = [f"v(unit{copy})" for copy in range(copies["resistor"])]
    nodes += [f"v(e1_{copy})" for copy in range(copies["pnp"])] + [f"v(e2_{copy})" for copy in range(copies["pnp"])]
    body += control("dc temp 27 27 1", "wrdata mismatch_core.txt " + " ".join(nodes))
    (core,) = run_deck(setting, "mismatch_core", body, ["mismatch_core.txt"], header=setting.mismatch_header(1))

    def sample(prefix, count):
        return np.array([column(core, f"v({prefix}{copy})")[0] for copy in range(count)])

    resistors = sample("unit", copies["resistor"])
    vbe1, vbe2 = sample("e1_", copies["pnp"]), sample("e2_", copies["pnp"])
    for name, values in (("op-amp offset", offsets), ("resistor unit", resistors), ("VBE1", vbe1), ("VBE2", vbe2)):
        if np.std(values) == 0:
            raise ModelError(f"the {name} copies show no mismatch, so the kit's mismatch did not switch on")
    return {"offset": np.std(offsets, ddof=1), "vbe1": np.std(vbe1, ddof=1), "vbe2": np.std(vbe2, ddof=1),
            "resistor_unit": np.std(resistors, ddof=1) / np.mean(resistors)}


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


NOISE_GROUPS = {"opamp": r"\.xamp\.", "resistors": r"^onoise_r\..*\.xcore\.", "pnp": r"^onoise_q\..*\.xcore\.", "filter": r"\.xfilt\."}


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
