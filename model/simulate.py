import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from model.core import ModelError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from tester import procedure  # noqa: E402

SWEEP = "temp -20 100 5"       # the tc bench's points, where the model meets the transistors
INSERTION_SWEEP = "temp 27 27 1"  # the first insertion of the trim, which the tc bench's points miss
FINE_SWEEP = "temp -20 100 1"  # pnp, resistor and I3 tables, fine enough to read at 27 C
PNP_CURRENTS = (0.5e-6, 12e-6, 0.05e-6)  # total current of a group
# VB takes a coarse grid, which a cubic spline follows to a few pA.
# Nodesets taken at the corner's own temperature left Newton short of -20 C at ff, so they are taken mid-range.
NODESET_TEMPERATURE = 40.0
CURVATURE_VB = (0.90, 1.15, 0.05)
CURVATURE_VE3 = (0.5, 0.6, 0.7, 0.8, 0.9)
MISMATCH_COPIES = {"opamp": 20, "curvature": 20, "resistor": 200, "pnp": 100}
OPAMP_SEEDS = (1, 2, 3, 4, 5)  # ngspice's subcircuit expansion grows with the square of the op-amp copies, so five short runs
NETLIST_LEVELS = ("cells/bandgap.spice", "cells/bandgap_opamp.spice")

# Each pnp group sits on its own emitter node.
PNP_EMITTERS = {"q1": "VBE1", "q2": "VR3", "q3": "VE3"}
TRIM_NODE = "RTL"  # where RT, the top of Rs, meets the bottom of the trim string
CODES = procedure.CODE_MAX - procedure.CODE_MIN + 1


# DESIGN

def subckt_lines(path, name):
    """The device lines of one subcircuit, split into words, from a netlist and the files that it includes."""
    found, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and not inside:
            included = Path(words[1].strip("\"'"))
            found += subckt_lines(included if included.is_absolute() else Path(path).parent / included, name)
        elif keyword == ".subckt" and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("*"):
            found.append(words)
    return found


def walk(units, start, stop):
    """The units of a series string in order from node START to node STOP, each a device line."""
    ordered, node, left = [], start.upper(), list(units)
    for _ in range(len(units)):
        if node == stop.upper():
            break
        following = [unit for unit in left if node in (unit[1].upper(), unit[2].upper())]
        if len(following) != 1:
            break
        left.remove(following[0])
        ordered.append(following[0])
        node = following[0][2].upper() if following[0][1].upper() == node else following[0][1].upper()
    if node != stop.upper():
        raise ModelError(f"no single string of units runs from {start} to {stop}")
    return ordered


def unit_kind(unit):
    return unit[4], " ".join(unit[5:])


def read_core(netlist):
    """Each string's unit types and counts and each pnp group's units, read from the core by topology.

    A unit type is a device and its size, so a string may mix types. RT, the units of Rs from VBG down to RTL, is kept
    as well, because the trim string hangs across it. Topology alone names each string, so a drawn core with its
    devices renumbered reads as well as the schematic.
    """
    pieces = read_chains(netlist)["pieces"]

    def kinds(units):
        return dict(Counter(unit_kind(unit) for unit in units))

    strings = {"rs": kinds(pieces["rt"][2] + pieces["rs_lower"][2])}
    strings |= {name: kinds(units) for name, (_, _, units) in pieces.items() if name not in ("rt", "rs_lower")}

    pnps = [line for line in subckt_lines(netlist, "bandgap_core") if len(line) > 4 and "pnp" in line[4].lower()]
    pnp_units = {name: sum(line[3].upper() == emitter for line in pnps) for name, emitter in PNP_EMITTERS.items()}
    if not all(pnp_units.values()):
        raise ModelError(f"{netlist}: no pnp has its emitter on {', '.join(PNP_EMITTERS[name] for name, count in pnp_units.items() if not count)}")
    devices = {line[4] for line in pnps if line[3].upper() in PNP_EMITTERS.values()}
    if len(devices) != 1:
        raise ModelError(f"{netlist} mixes pnp devices ({', '.join(sorted(devices))}), and the model holds one")
    return {"strings": strings, "rt": kinds(pieces["rt"][2]), "pnp_units": pnp_units, "pnp": devices.pop()}


def is_resistor(line):
    return len(line) > 4 and "__res_" in line[4].lower()


def read_trim(netlist, codes=CODES):
    """The trim string's units in order from RTL, its nodes, and the run of nodes that the tree taps.

    The string is every resistor of the cell, so a drawn cell reads as well as the schematic. A tap is a string node
    that a device other than the string touches, and there must be one for each code.
    """
    lines = subckt_lines(netlist, "bandgap_trim")
    if not lines:
        raise ModelError(f"{netlist} holds no subcircuit bandgap_trim")
    units = [line for line in lines if is_resistor(line)]
    ordered = walk(units, TRIM_NODE, "VBG")
    if len(ordered) != len(units):
        raise ModelError(f"{netlist}: {len(units) - len(ordered)} resistors of bandgap_trim lie off the string from {TRIM_NODE} to VBG")
    nodes = [TRIM_NODE]
    for unit in ordered:
        nodes.append(unit[2] if unit[1].upper() == nodes[-1].upper() else unit[1])
    touched = {word.upper() for line in lines if not is_resistor(line) for word in line[1:]}
    taps = [k for k in range(1, len(nodes) - 1) if nodes[k].upper() in touched]
    if not taps or taps != list(range(taps[0], taps[-1] + 1)) or len(taps) != codes:
        raise ModelError(f"{netlist}: the tree taps {len(taps)} string nodes, not a run of {codes}, one for each code")
    return {"units": [unit_kind(unit) for unit in ordered], "lines": ordered, "nodes": nodes, "taps": (taps[0], taps[-1])}


def resistor_kinds(design):
    """Every (device, size) unit type of the core's strings and the trim string, in a fixed order."""
    return sorted({kind for string in design["strings"].values() for kind in string} | set(design["trim"]["units"]))


# RUNS

class Setting:
    """Where and how the model's decks run: the corner's model header, the cells' netlist, the run folder."""

    def __init__(self, folder, header, netlist, vdd, temperature, corner, mismatch=None, sample=None, init=None):
        self.folder, self.header, self.netlist = (Path(path).resolve() for path in (folder, header, netlist))
        self.vdd, self.temperature, self.corner = vdd, temperature, corner
        self.mismatch = mismatch
        self.sample = sample and Path(sample).resolve()  # a mismatch sample's own header, for the macro alone
        self.init = init and Path(init).resolve()  # a folder whose .spiceinit every run reads
        for path in (self.header, self.netlist, *[self.sample] * bool(self.sample)):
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


def signoff_setting():
    """The setting of a command bench that signoff runs, from the SIGNOFF_ variables it sets."""
    return Setting(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])


def command_bench(name, bench):
    """The exit code of a command bench that measures bench(setting) in a signoff run and prints its figures."""
    try:
        figures = bench(signoff_setting())
    except KeyError as missing:
        print(f"{name}: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 2
    except measure.NotWorking as reason:
        print(f"{name}: no figure: {reason}")
        return 0
    except (ModelError, measure.BenchError) as reason:
        print(f"{name}: cannot measure: {reason}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def run_deck(setting, name, body, outputs, header=None, levels=False, nodesets=False):
    """Write NAME.sp, run ngspice on it, and return the tables it wrote. Any error line fails the run.

    With nodesets, an operating point of the same circuit is taken first, at NODESET_TEMPERATURE, and given to every
    point of the deck's sweeps as nodesets, because under signoff's ngbehavior=hsa each DC point is a new operating
    point, which gmin stepping finds from scratch. reltol is then tightened, so that the few Newton steps from the
    nodesets end within a microvolt of the gmin-stepped answer, as in the trim bench.
    """
    includes = [f".include {header or setting.header}", f".include {setting.netlist}"]
    if levels:
        includes += [f".include {ROOT / level}" for level in NETLIST_LEVELS]
    if nodesets:
        circuit = body[:body.index(".control")]
        start_op = (f"option temp={NODESET_TEMPERATURE:g}", "op", f"wrnodev {name}_start.ic")
        run_deck(setting, f"{name}_start", circuit + control(*start_op), [], header, levels)
        found = setting.folder / f"{name}_start.ic"
        if not found.is_file():
            raise ModelError(f"{found} is missing, so the operating point of {name} was not written")
        start = setting.folder / f"{name}_nodesets.spice"
        start.write_text(re.sub(r"(?m)^\.ic ", ".nodeset ", found.read_text()))
        body = circuit + [f".include {start}", ".option reltol=1e-6"] + body[len(circuit):]
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([f"model {name}", *includes, *body, ".end"]) + "\n")
    for output in outputs:
        (setting.folder / output).unlink(missing_ok=True)
    log = setting.folder / f"{name}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(setting.init)} if setting.init else None
    with open(log, "w") as stream:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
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


def of_temperature(temperatures, values):
    """A source's expression: the value itself at one temperature, or a piecewise-linear function of temper."""
    return f"{values[0]:.9e}" if len(temperatures) == 1 else pwl_of_temperature(temperatures, values)


def grid(data, scale_name, inner):
    """Reshape a nested DC sweep (temperature outer, INNER inner) into a temperature by inner table."""
    temperature, scale = column(data, "v(temperature)"), column(data, scale_name)
    count = len(inner)
    if len(temperature) % count or not np.allclose(scale[:count], inner, rtol=0, atol=1e-12):
        raise ModelError(f"the sweep of {scale_name} does not repeat the expected {count} points")
    return np.round(temperature[::count], 6), count


def run_temperatures(setting, name, body, vectors, sweep=True, header=None, levels=False):
    """Run NAME at 27 C and, with sweep, over the tc bench's temperatures, and join the tables, 27 C first.

    Every analysis in one deck keeps one mismatch draw.
    """
    runs = [("insertion", f"dc {INSERTION_SWEEP}")] + [("sweep", f"dc {SWEEP}")] * sweep
    commands = [command for stem, analysis in runs for command in (analysis, f"wrdata {name}_{stem}.txt v(temperature) {vectors}")]
    tables = run_deck(setting, name, body + control(*commands), [f"{name}_{stem}.txt" for stem, _ in runs], header=header, levels=levels)
    return {key: np.concatenate([data[key] for data in tables]) for key in tables[0]}


def sweep_temperatures():
    start, stop, step = (float(word) for word in SWEEP.split()[1:])
    return np.arange(start, stop + step / 2, step)


def run_points(temperatures):
    """Whether the temperatures are those of run_temperatures at 27 C alone (False) or with the sweep (True)."""
    if len(temperatures) == 1 and round(temperatures[0], 6) == 27.0:
        return False
    if sorted(np.round(temperatures, 6)) == sorted(np.round([27.0, *sweep_temperatures()], 6)):
        return True
    raise ModelError("the runs take 27 C alone, or 27 C and the tc bench's temperatures")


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
    (data,) = run_deck(setting, "curvature", body, ["curvature.txt"], nodesets=True)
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


# TEST MUX

ATEST_CODES = {"vbe1": (0, 1), "vr3": (1, 0)}  # TM1, TM0 of the tester's VBE1 and VBE2 readings


def atest_errors(setting, temperatures, vbe1, vr3):
    """ATEST less the node that it shows, at codes 01 (VBE1) and 10 (VR3), against temperature.

    The nodes are held at the core's values and each code has its own mux with the tester's 10 pF and 1 Gohm,
    so the errors are the path's alone. The tester reads both through ATEST, and its thermometer is a line fitted to them.
    """
    sweep = run_points(temperatures)
    order = np.argsort(temperatures)
    at = np.asarray(temperatures)[order]
    body = ["BTEMP temperature 0 v=temper", *opamp_bias(), "VTARGET target 0 1.23",
            f"BV1 vbe1 0 V = {of_temperature(at, np.asarray(vbe1)[order])}", f"BV3 vr3 0 V = {of_temperature(at, np.asarray(vr3)[order])}"]
    for name, (tm1, tm0) in ATEST_CODES.items():
        body += [f"VTM1_{name} tm1_{name} 0 {{{tm1}*vdd}}", f"VTM0_{name} tm0_{name} 0 {{{tm0}*vdd}}",
                 f"XMUX_{name} tm1_{name} tm0_{name} en vbe1 vr3 nbias atest_{name} vdd 0 bandgap_test_mux",
                 f"CATEST_{name} atest_{name} 0 10p", f"RATEST_{name} atest_{name} 0 1G"]
    data = run_temperatures(setting, "atest", body, "v(vbe1) v(vr3) " + " ".join(f"v(atest_{name})" for name in ATEST_CODES), sweep)
    return {"temperature": np.round(column(data, "v(temperature)"), 6),
            **{name: column(data, f"v(atest_{name})") - column(data, f"v({name})") for name in ATEST_CODES}}


# MISMATCH

def mismatch_runs(setting, design, temperatures, operating):
    """Each copy's op-amp offset in place, I3 and pnp group VBE at the nominal operating point of each temperature, and
    each copy's resistor unit at 27 C.

    operating holds the nominal core's points at the temperatures, which are 27 C alone or 27 C and the tc bench's.
    Every copy of a subcircuit draws its own mismatch, so one run holds many samples. The op-amp and curvature copies
    run apart, because a deck that holds both takes longer than the two alone.
    """
    copies = MISMATCH_COPIES
    order = np.argsort(temperatures)
    at = np.asarray(temperatures)[order]

    def source(name):
        return of_temperature(at, [operating[index][name] for index in order])

    sweep = run_points(temperatures)

    def run(name, body, vectors, header):
        return run_temperatures(setting, name, body, vectors, sweep, header, levels=name.startswith("mismatch_opamp"))

    offsets, currents = [], []
    for seed in OPAMP_SEEDS:
        header = setting.mismatch_header(seed)
        body = ["BTEMP temperature 0 v=temper", *opamp_bias(), f"BCM vbe1 0 V = {source('vbe1')}", f"BTARGET target 0 V = {source('vbg')}"]
        for copy in range(copies["opamp"]):
            body += opamp_fixture(f"_{copy}", source("irs"))
        opamp = run(f"mismatch_opamp_{seed}", body, " ".join(f"v(vy_{copy})" for copy in range(copies["opamp"])) + " v(vbe1)", header)
        offsets += [column(opamp, f"v(vy_{copy})") - column(opamp, "v(vbe1)") for copy in range(copies["opamp"])]

        body = ["BTEMP temperature 0 v=temper", *opamp_bias(), f"BTARGET target 0 V = {source('vbg')}", f"BB vb 0 V = {source('vb')}"]
        for copy in range(copies["curvature"]):
            body += [f"XCURV_{copy} vb ve3_{copy} nbias en enb vdd 0 bandgap_curvature", f"BE3_{copy} ve3_{copy} 0 V = {source('ve3')}"]
        curvature = run(f"mismatch_curvature_{seed}", body, " ".join(f"i(be3_{copy})" for copy in range(copies["curvature"])), header)
        currents += [column(curvature, f"i(be3_{copy})") for copy in range(copies["curvature"])]
        found = np.round(column(curvature, "v(temperature)"), 6)

    kinds = resistor_kinds(design)
    body = ["BTEMP temperature 0 v=temper"]
    nodes = []
    for index, (device, size) in enumerate(kinds):
        for copy in range(copies["resistor"]):
            body += [f"XRU{index}_{copy} unit{index}_{copy} 0 0 {device} {size}", f"IU{index}_{copy} 0 unit{index}_{copy} 1u"]
            nodes.append(f"v(unit{index}_{copy})")
    for name in PNP_EMITTERS:
        for copy in range(copies["pnp"]):
            body += [f"BE_{name}_{copy} 0 e_{name}_{copy} I = {source(f'i{name}')}", *pnp_group(design, name, f"e_{name}_{copy}", f"_{copy}")]
            nodes.append(f"v(e_{name}_{copy})")
    core = run("mismatch_core", body, " ".join(nodes), setting.mismatch_header(1))

    def sample(prefix, count):
        return np.array([column(core, f"v({prefix}_{copy})") for copy in range(count)])

    vbe = {name: sample(f"e_{name}", copies["pnp"]) for name in PNP_EMITTERS}
    units = {kind: sample(f"unit{index}", copies["resistor"])[:, 0] for index, kind in enumerate(kinds)}
    for name, values in [("op-amp offset", offsets), ("I3", currents), *((f"{name.upper()} VBE", values) for name, values in vbe.items())]:
        if np.all(np.std(values, axis=0) == 0):
            raise ModelError(f"the {name} copies show no mismatch, so the kit's mismatch did not switch on")
    # A type that the kit gives no mismatch term would count as perfect, so it stops the model until a cited figure stands in.
    for (device, size), values in units.items():
        if np.std(values) == 0:
            raise ModelError(f"the kit gives {device} {size} no mismatch, so its strings need a cited matching figure")
    return {"temperature": found, "offset": np.array(offsets), "i3": np.array(currents), **vbe, "units": units}


def mismatch(setting, design, operating):
    """Sigmas at 27 C of the op-amp offset, of I3, of each pnp group's VBE at its current and of one unit of each resistor type."""
    runs = mismatch_runs(setting, design, [27.0], [operating])
    return {**{name: np.std(runs[name][:, 0], ddof=1) for name in ("offset", "i3", *PNP_EMITTERS)},
            "resistor_unit": {kind: np.std(values, ddof=1) / np.mean(values) for kind, values in runs["units"].items()}}


# MACRO

def macro_sources():
    """The tc bench's supply, pins and loads around the macro, with the trim code at 0 from the harness."""
    return ["VSUP vsup 0 dc {vdd} ac 0", "VPD pd_drive 0 0", "VTM1 tm1_drive 0 0", "VTM0 tm0_drive 0 0",
            "XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest bandgap",
            f".include {ROOT / 'benches/harness.spice'}"]


def macro_vref(setting):
    """The whole macro's VREF over the tc bench's temperatures."""
    body = ["BTEMP temperature 0 v=temper", *macro_sources(),
            *control(f"dc {SWEEP}", "wrdata macro.txt v(temperature) v(vref)")]
    (data,) = run_deck(setting, "macro", body, ["macro.txt"], levels=True, nodesets=True)
    return column(data, "v(temperature)"), column(data, "v(vref)")


def levels_with_source(setting, line, replacement, name):
    """The macro's own levels copied into the run folder with a source put in at the one line that starts so."""
    text = (ROOT / NETLIST_LEVELS[0]).read_text()
    found = re.compile(rf"(?m)^{re.escape(line)}")
    if len(found.findall(text)) != 1:
        raise ModelError(f"{NETLIST_LEVELS[0]} has no single line {line.strip()}, where the source goes")
    levels = setting.folder / name
    levels.write_text(found.sub(replacement, text))
    return levels


def macro_offset_gain(setting, step=1e-3):
    """dVREF/dVos of the whole macro at 27 C, with a source in series with the op-amp's VBE1 input.

    The macro's own levels are copied into the run folder with that source added, so the cells stay untouched.
    """
    levels = levels_with_source(setting, "XAMP VY VBE1 ", "VOS VBE1S VBE1 0\nXAMP VY VBE1S ", "bandgap_offset_source.spice")
    body = [f".include {levels}", f".include {ROOT / NETLIST_LEVELS[1]}", *macro_sources(),
            *control("option temp=27", f"dc v.xdut.xbody.vos {-step} {step} {step}", "wrdata offset_gain.txt v(vref)")]
    (data,) = run_deck(setting, "offset_gain", body, ["offset_gain.txt"])
    vos, vref = column(data, next(iter(data))), column(data, "v(vref)")
    if len(vref) != 3 or not np.isclose(vos[-1] - vos[0], 2 * step):
        raise ModelError("the offset sweep of the macro did not give its three points")
    return (vref[-1] - vref[0]) / (vos[-1] - vos[0])


NOISE_GROUPS = {"opamp": r"\.xamp\.", "curvature": r"\.xcurv\.", "resistors": r"^onoise_r\..*\.xcore\.", "pnp": r"^onoise_q\..*\.xcore\.",
                "trim": r"\.xtrim\.", "filter": r"\.xfilt\."}


def macro_noise(setting):
    """Noise at the code-0 tap by contributor, and the impedances at VREF and at the tap that give Rd0 and the load.

    Like the noise bench, it raises measure.NotWorking unless the macro settles in its working window.
    """
    body = [*macro_sources(), "IPROBE 0 vref dc 0 ac 1",
            *control("op", "wrdata noise_op.txt v(vref)", "ac dec 10 0.1 1meg", "wrdata zout.txt v(vref) v(xdut.xbody.tap)",
                     "noise v(xdut.xbody.tap) VSUP dec 10 0.1 1meg 1", "setplot noise1", "wrdata noise_tap.txt all")]
    operating, impedance, noise = run_deck(setting, "noise", body, ["noise_op.txt", "zout.txt", "noise_tap.txt"], levels=True)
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
    return {"frequency": frequency, "tap_power": groups, "impedance_frequency": column(impedance, "frequency"),
            "impedance": measure.column(impedance, "v(vref)"), "tap_impedance": measure.column(impedance, "v(xdut.xbody.tap)")}


# ONE MISMATCH SAMPLE

# The pieces of the core's strings between its ports and node A, where R0 meets R1 and R2.
CHAIN_ENDS = {"rt": ("VBG", "RTL"), "rs_lower": ("RTL", "VB"), "rg": ("VB", "VSS"), "r0": ("VB", "A"), "r1": ("A", "VBE1"),
              "r2": ("A", "VY"), "r3": ("VY", "VR3"), "rcx": ("VBE1", "VE3"), "rcy": ("VY", "VE3")}
CORE_PORTS = ("VBG", "RTL", "VB", "VBE1", "VY", "VR3", "VE3", "VSS")
BODY = "xdut.xbody"


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ModelError(f"{path} holds no subcircuit {name}")


def body_instances():
    """The instance name and the nets on its ports, of the core and the trim string in the macro's body."""
    lines = subckt_lines(ROOT / NETLIST_LEVELS[0], "bandgap_body")
    found = {}
    for cell in ("bandgap_core", "bandgap_trim"):
        ports = [port.upper() for port in subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)]
        lines_of = [line for line in lines if line[-1].lower() == cell]
        if len(lines_of) != 1:
            raise ModelError(f"{NETLIST_LEVELS[0]}: the body holds {len(lines_of)} instances of {cell}, not one")
        found[cell] = (lines_of[0][0].lower(), dict(zip(ports, (net.lower() for net in lines_of[0][1:-1]))))
    return found


def node_vector(net):
    """The vector of a net of the body, in the deck of macro_sources. A port of the body takes the macro's own net,
    and a pin of the macro the deck's."""
    body_ports = subckt_ports(ROOT / NETLIST_LEVELS[0], "bandgap_body")
    if net not in body_ports:
        return f"v({BODY}.{net})"
    (body_line,) = [line for line in subckt_lines(ROOT / NETLIST_LEVELS[0], "bandgap") if line[-1].lower() == "bandgap_body"]
    outer = body_line[1 + body_ports.index(net)].lower()
    macro_ports = subckt_ports(ROOT / NETLIST_LEVELS[0], "bandgap")
    if outer not in macro_ports:
        return f"v({BODY.split('.')[0]}.{outer})"
    pin = next(line for line in macro_sources() if line.startswith("XDUT")).split()[1 + macro_ports.index(outer)]
    return "0" if pin == "0" else f"v({pin})"


def body_current(instance, unit):
    """The vector of the current that enters one kit resistor at its first terminal.

    The kit's res_high_po holds its body as rbody, and its fixed-width variants (_1p41 and so on, as Magic extracts
    them) hold a res_high_po as x0.
    """
    device = unit[4].lower()
    if re.fullmatch(r"sky130_fd_pr__res_high_po", device):
        return f"@r.{BODY}.{instance}.{unit[0].lower()}.rbody[i]"
    if re.fullmatch(r"sky130_fd_pr__res_high_po_\d+p\d+", device):
        return f"@r.{BODY}.{instance}.{unit[0].lower()}.x0.rbody[i]"
    raise ModelError(f"the model reads no current of {unit[4]}")


def read_chains(netlist):
    """The core's strings as pieces between its ports and node A, from the netlist that runs.

    Topology alone names each piece, so a drawn core with its devices renumbered reads as well as the schematic.
    """
    lines = subckt_lines(netlist, "bandgap_core")
    units = [line for line in lines if is_resistor(line) and line[1].upper() != line[2].upper()]
    degree = Counter(node.upper() for unit in units for node in unit[1:3])
    inner = [node for node, count in degree.items() if count > 2 and node not in CORE_PORTS]
    if len(inner) != 1:
        raise ModelError(f"{netlist}: the core's strings meet at {len(inner)} inner nodes, not at A alone")
    junctions = set(CORE_PORTS) | set(inner)

    chains, used = {}, set()
    for start in sorted(junctions):
        for first in [unit for unit in units if start in (unit[1].upper(), unit[2].upper())]:
            if first[0] in used:
                continue
            node, chain, unit = start, [], first
            for _ in range(len(units)):
                used.add(unit[0])
                chain.append(unit)
                node = unit[2].upper() if unit[1].upper() == node else unit[1].upper()
                following = [unit for unit in units if unit[0] not in used and node in (unit[1].upper(), unit[2].upper())]
                if node in junctions or len(following) != 1:
                    break
                unit = following[0]
            if node in junctions:
                chains[frozenset((start, node))] = (start, node, chain)

    pieces = {}
    for name, ends in CHAIN_ENDS.items():
        key = frozenset(inner[0] if end == "A" else end for end in ends)
        if key not in chains:
            raise ModelError(f"{netlist}: no string from {ends[0]} to {ends[1]} in the core")
        pieces[name] = chains[key]
    return {"pieces": pieces, "node_a": inner[0]}


def sample_state(setting):
    """One mismatch sample's own values in the whole macro at code 0, at 27 C and over the tc bench's temperatures.

    The macro runs as in the tc bench, so that ngspice draws each instance's mismatch in the same order. Each string's
    resistance is its voltage over its current, the offset in place is VY - VBE1, and the trim string's tap fractions
    are ratios of its node voltages. The pnp currents follow from the string currents and I3, which a source in series
    with the curvature cell's output carries. The body is copied with that source added, and a source draws no mismatch.
    """
    chains = read_chains(setting.netlist)
    trim = read_trim(setting.netlist)
    instances = body_instances()
    (core_instance, core_nets), (trim_instance, _) = instances["bandgap_core"], instances["bandgap_trim"]

    levels = levels_with_source(setting, "XCURV VB VE3 ", "VI3 VE3C VE3 0\nXCURV VB VE3C ", "bandgap_i3_source.spice")

    def core_node(node):
        return node_vector(core_nets[node].lower()) if node in core_nets else f"v({BODY}.{core_instance}.{node.lower()})"

    vectors = {"vref": "v(vref)", "tap": node_vector("tap"), "i3": f"i(v.{BODY}.vi3)"}
    vectors |= {node: core_node(node) for node in CORE_PORTS + (chains["node_a"],)}
    for name, (start, _, units) in chains["pieces"].items():
        vectors[f"i_{name}"] = body_current(core_instance, units[0])
    first, last = trim["taps"]
    for k in range(first, last + 1):
        vectors[f"tap_{k}"] = f"v({BODY}.{trim_instance}.{trim['nodes'][k].lower()})"
    vectors["i_trim"] = body_current(trim_instance, trim["lines"][0])

    names = " ".join(vector for vector in vectors.values() if vector != "0")
    body = [f".include {levels}", f".include {ROOT / NETLIST_LEVELS[1]}", "BTEMP temperature 0 v=temper", *macro_sources(),
            ".save v(temperature) " + names]
    data = run_temperatures(setting, "sample", body, names, header=setting.sample)

    def value(name):
        return np.zeros(len(data["v(temperature)"])) if vectors[name] == "0" else column(data, vectors[name])

    def across(start, end):
        return value(start) - value(end)

    state = {"temperature": np.round(column(data, "v(temperature)"), 6), "vref": value("vref"), "tap": value("tap")}
    measure.check_working_sweep(state["temperature"], state["vref"], "C")
    current = {}
    for name, (start, end, units) in chains["pieces"].items():
        current[name] = (1.0 if units[0][1].upper() == start else -1.0) * value(f"i_{name}")
        state[name] = across(start, end) / current[name]
    trim_current = (1.0 if trim["lines"][0][1].upper() == TRIM_NODE else -1.0) * value("i_trim")
    state["trim"] = across(TRIM_NODE, "VBG") / trim_current

    # Each current as found from the first end of its piece to the second.
    def toward(name, end):
        return current[name] if chains["pieces"][name][1] == end else -current[name]

    state["i3"] = value("i3")
    state["iq1"] = toward("r1", "VBE1") - toward("rcx", "VE3")
    state["iq2"] = toward("r3", "VR3")
    state["iq3"] = state["i3"] + toward("rcx", "VE3") + toward("rcy", "VE3")
    state |= {"vbe1": value("VBE1"), "vy": value("VY"), "vr3": value("VR3"), "ve3": value("VE3"), "vb": value("VB"),
              "vbg": value("VBG"), "vrtl": value(TRIM_NODE)}
    state["vos"] = state["vy"] - state["vbe1"]
    state["fractions"] = np.stack([across(f"tap_{k}", TRIM_NODE) / across("VBG", TRIM_NODE) for k in range(first, last + 1)], axis=1)
    return state
