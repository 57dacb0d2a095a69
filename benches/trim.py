import re
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import simulate  # noqa: E402
from model.core import ModelError  # noqa: E402
from tester.conditions import CHOSEN, ERROR_PATTERNS, INSERTIONS, READING_ERROR, START_CODES, choice_name, label  # noqa: E402
from tester.procedure import Insertion, ProcedureError, trim_code  # noqa: E402

# The bench sets every temperature itself: the die sits at the tester's two insertions for the readings, and the
# trimmed and untrimmed VREF are swept over the whole range, whatever the corner's own temperature.
SWEEP = "temp -20 100 5"
TEST_MODES = {"vref": (0, 0), "vbe1": (0, 1), "vbe2": (1, 0)}  # TM1, TM0 of each reading
SAME_SAMPLE_UV = 1.0
NODESET_SPREAD = 0.01                                  # V, below which a node takes one nodeset for every code


class SampleChanged(Exception):
    """Two ngspice runs of one bench drew different mismatch samples."""


# DECKS

def circuit(nodesets=None):
    # Under signoff's ngbehavior=hsa every DC point is a new operating point, which gmin stepping finds from scratch
    # in about a second. Nodesets taken beforehand at each code that a run visits cut that to a few Newton steps.
    # reltol is tightened so that those steps end within a microvolt of the gmin-stepped answer, which they missed
    # by up to 38 uV at 1e-4.
    lines = ["* SUPPLY", "VSUP vsup 0 {vdd}",
             "* INPUTS", "VPD pd_drive 0 0", "VTM1 tm1_drive 0 0", "VTM0 tm0_drive 0 0",
             "* DUT", f".include {ROOT / 'benches/dut.spice'}",
             ".save v(vref) v(atest) v(xdut.xbody.vbe1) v(xdut.xbody.vy)", ".option reltol=1e-6"]
    return lines + ([f".include {nodesets}"] if nodesets else [])


def set_test_mode(setting, tm1, tm0):
    return [f"alter vtm1 dc = {tm1 * setting.vdd}", f"alter vtm0 dc = {tm0 * setting.vdd}"]


def code_steps(codes):
    """Each code with the commands that set it. The deck starts at code 0, and a reset costs a second, so it is
    left out where the code does not change. A reset goes back to the deck as written, TM = 00 included, and keeps
    the mismatch sample."""
    current = 0
    for value in codes:
        yield value, ([f"alterparam trim={value}", "reset"] if value != current else [])
        current = value


def sweep(setting, value):
    """The commands of the sweep at one code and the file that they write, which the tc bench's measure reads."""
    folder = setting.folder / f"sweep_{label(value)}"
    folder.mkdir(exist_ok=True)
    output = f"{folder.name}/tc.txt"
    return [f"dc {SWEEP}", f"wrdata {output} v(vref) v(xdut.xbody.vbe1) v(xdut.xbody.vy)"], output


def first_insertion(name):
    return [f"dc temp {INSERTIONS[0]:g} {INSERTIONS[0]:g} 1", f"wrdata {name} v(xdut.xbody.vbe1)"]


def operating_run(setting, name, codes):
    """The operating point at the first insertion at each code, by gmin stepping, with VBE1 there."""
    commands, outputs = [], []
    for value, setting_code in code_steps(codes):
        outputs.append(f"{name}_{label(value)}.txt")
        commands += [*setting_code, *first_insertion(outputs[-1]), f"wrnodev {name}_{label(value)}.ic"]
    tables = simulate.run_deck(setting, name, circuit() + simulate.control(*commands), outputs)
    nodes = {}
    for value in codes:
        found = setting.folder / f"{name}_{label(value)}.ic"
        if not found.is_file():
            raise ModelError(f"{found} is missing, so the operating point at code {value} was not written")
        nodes[value] = dict(re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", found.read_text()))
    return dict(zip(codes, tables)), nodes


def write_nodesets(path, nodes):
    """Nodesets that follow the code: a node whose voltage moves between the codes takes its value through trim."""
    codes = sorted(nodes)
    lines = []
    for node, value in nodes[0].items():
        values = {code: float(nodes[code].get(node, value)) for code in codes}
        if max(values.values()) - min(values.values()) < NODESET_SPREAD:
            lines.append(f".nodeset v({node})={value}")
            continue
        choice = f"{values[0]:.6g}"
        for code in codes:
            if code:
                choice = f"(trim == {code}) ? {values[code]:.6g} : ({choice})"
        lines.append(f".nodeset v({node})={{{choice}}}")
    path.write_text("\n".join(lines) + "\n")
    return path


def readings_run(setting, nodesets):
    """The tester's readings from each start code at both insertions, then the untrimmed sweep at code 0."""
    cold, hot = INSERTIONS
    commands, outputs = [], []
    # Code 0 first, as the deck is written, so that its readings and the untrimmed sweep need no reset
    for start, setting_code in code_steps(sorted(START_CODES, key=abs)):
        commands += setting_code
        for name, tm in TEST_MODES.items():
            outputs.append(f"reading_{label(start)}_{name}.txt")
            commands += [*set_test_mode(setting, *tm), f"dc temp {cold:g} {hot:g} {hot - cold:g}",
                         f"wrdata {outputs[-1]} v(vref) v(atest) v(xdut.xbody.vbe1)"]
        if start == 0:
            untrimmed, output = sweep(setting, 0)
            commands += [*set_test_mode(setting, 0, 0), *untrimmed]
            outputs.append(output)
    tables = simulate.run_deck(setting, "trim_readings", circuit(nodesets) + simulate.control(*commands), outputs)
    return dict(zip(outputs, tables))


def sweeps_run(setting, nodesets, codes):
    """VREF swept at each code, after VBE1 at the first insertion and code 0 for the sample check."""
    commands, outputs = first_insertion("sample_sweeps.txt"), ["sample_sweeps.txt"]
    for value, setting_code in code_steps(codes):
        trimmed, output = sweep(setting, value)
        commands += [*setting_code, *trimmed]
        outputs.append(output)
    tables = simulate.run_deck(setting, "trim_sweeps", circuit(nodesets) + simulate.control(*commands), outputs)
    return dict(zip(outputs, tables))


# READINGS

def insertions(tables, start):
    """The two insertions of one start code, cold first, checked for a working reference."""
    found = {}
    for name in TEST_MODES:
        data = tables[f"reading_{label(start)}_{name}.txt"]
        temperatures = simulate.column(data, "temp-sweep")
        if not np.allclose(temperatures, INSERTIONS):
            raise ModelError(f"the readings at code {start} were taken at {temperatures} C, not {INSERTIONS} C")
        found[name] = simulate.column(data, "v(vref)" if name == "vref" else "v(atest)")
    for vref in found["vref"]:
        measure.check_working(vref)
    return [Insertion(*(found[name][index] for name in TEST_MODES)) for index in range(len(INSERTIONS))]


def with_errors(readings, signs):
    """Each reading moved by the tester's accuracy, every sign reversed at the second insertion."""
    moved = []
    for index, reading in enumerate(readings):
        direction = 1 if index == 0 else -1
        errors = [direction * sign * READING_ERROR for sign in signs]
        moved.append(Insertion(reading.vref + errors[0], reading.vbe1 + errors[1], reading.vbe2 + errors[2]))
    return moved


# SAMPLE CHECK

def vbe1_at_first_insertion(data):
    temperatures = simulate.column(data, "temp-sweep")
    return float(simulate.column(data, "v(xdut.xbody.vbe1)")[np.argmin(np.abs(temperatures - INSERTIONS[0]))])


def same_sample(runs):
    """VBE1 at the first insertion and code 0 of each run, which must agree to a microvolt."""
    vbe1 = {name: vbe1_at_first_insertion(data) for name, data in runs.items()}
    if (max(vbe1.values()) - min(vbe1.values())) * 1e6 > SAME_SAMPLE_UV:
        found = ", ".join(f"{value * 1e3:.6f} mV in the {name} run" for name, value in vbe1.items())
        raise SampleChanged(f"VBE1 at {INSERTIONS[0]} C and code 0 is {found}, so the runs drew different samples")
    return {f"vbe1_{name}_run_mv": value * 1e3 for name, value in vbe1.items()}


# BENCH

def trim(setting):
    first, nodes = operating_run(setting, "trim_start", (0,))
    tables = readings_run(setting, write_nodesets(setting.folder / "trim_nodesets_start.spice", nodes))
    choices = {}
    for start in START_CODES:
        readings = insertions(tables, start)
        for pattern, signs in ERROR_PATTERNS.items():
            choices[start, pattern] = trim_code(*with_errors(readings, signs), start)

    runs = {"start": first[0], "readings": tables[f"reading_{label(0)}_vref.txt"]}
    others = sorted({choice.code for choice in choices.values()} - {0})
    if others:
        nodes |= operating_run(setting, "trim_codes", others)[1]
        more = sweeps_run(setting, write_nodesets(setting.folder / "trim_nodesets_codes.spice", nodes), others)
        runs["sweeps"] = more["sample_sweeps.txt"]
    figures = same_sample(runs)

    tc = {value: measure.tc(setting.folder / f"sweep_{label(value)}")["tc_ppm"] for value in [0, *others]}
    figures |= {"tc_trimmed_ppm": max(tc[choice.code] for choice in choices.values()), "tc_untrimmed_ppm": tc[0]}
    figures |= {choice_name(start, pattern): choice.code for (start, pattern), choice in choices.items()}
    figures["clamped_choices"] = sum(choice.clamped for choice in choices.values())
    figures["code_chosen"] = choices[CHOSEN].code
    return figures


def main():
    try:
        setting = simulate.signoff_setting()
        figures = trim(setting)
    except KeyError as name:
        print(f"trim: {name} is not set, so this is not a signoff run", file=sys.stderr)
        return 2
    except (measure.NotWorking, ProcedureError) as reason:
        # No figure at all, so that the rows fail as missed rather than passing on a dead circuit or a refused trim.
        print(f"trim: no figure: {reason}")
        return 0
    except (ModelError, measure.BenchError, SampleChanged) as reason:
        print(f"trim: cannot measure: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            # VBE1 of each run to a nanovolt, so that the sample check can be read
            print(f"{name} = {value:.9g}" if name.startswith("vbe1_") else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
