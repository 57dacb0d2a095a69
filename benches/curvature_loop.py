import sys

import measure
from trim import ROOT

sys.path.insert(0, str(ROOT))
from model import simulate  # noqa: E402
from model.core import ModelError  # noqa: E402

# The curvature cell's own loop runs from GO through MP and MKP to Z and back through the pair. A copy of the cell
# as simulated (extracted, or its schematic) is put in front of the netlist, where ngspice takes the first definition,
# with the gates of MP and the four MC units moved to a net of their own and Tian's probe between GO and that net.
CELL = "bandgap_curvature"
DRIVE, GATES = "go", "go_gates"
UNIT_DRAINS = ("mpd", "mcd")
UNITS = 5
PROBE = "xdut.xbody.xcurv"


def is_unit(words):
    """A MOS line of MP or an MC unit: drain or source on MPD or MCD, gate on GO."""
    return (words[0][0] in "xXmM" and "fet" in words[5].lower() and words[2].lower() == DRIVE
            and {words[1].lower(), words[3].lower()} & set(UNIT_DRAINS))


def open_cell(setting):
    """The netlist with the cell's loop cut at the unit gates, as a file in the run folder."""
    ports = simulate.subckt_ports(setting.netlist, CELL)
    lines, cut = [], 0
    for words in simulate.subckt_lines(setting.netlist, CELL):
        if len(words) > 5 and is_unit(words):
            words = [words[0], words[1], GATES, *words[3:]]
            cut += 1
        lines.append(" ".join(words))
    if cut != UNITS:
        raise ModelError(f"{setting.netlist}: {cut} devices of {CELL} have their gate on {DRIVE} and a drain on "
                         f"{' or '.join(UNIT_DRAINS)}, not the {UNITS} of MP and the MC units")
    path = setting.folder / "curvature_open.spice"
    path.write_text("\n".join([f".subckt {CELL} {' '.join(ports)}", *lines,
                               f"VLOOP {DRIVE} {GATES} dc 0 ac 1", f"ILOOP vss {GATES} dc 0 ac 0", ".ends",
                               f".include {setting.netlist}"]) + "\n")
    return path


def curvature_loop(setting):
    opened = simulate.Setting(setting.folder, setting.header, open_cell(setting), setting.vdd, setting.temperature,
                              setting.corner)
    probe = [f"v({PROBE}.{GATES})", f"i(v.{PROBE}.vloop)"]
    commands = ["op", "wrdata curvature_loop_op.txt v(vref)",
                "ac dec 20 100 1g", f"wrdata curvature_loop_v.txt {' '.join(probe)}",
                f"alter @v.{PROBE}.vloop[acmag] = 0", f"alter @i.{PROBE}.iloop[acmag] = 1",
                "ac dec 20 100 1g", f"wrdata curvature_loop_i.txt {' '.join(probe)}"]
    simulate.run_deck(opened, "curvature_loop", simulate.macro_sources() + simulate.control(*commands),
                      ["curvature_loop_op.txt", "curvature_loop_v.txt", "curvature_loop_i.txt"], levels=True)
    return measure.curvature_loop(setting.folder, probe)


if __name__ == "__main__":
    sys.exit(simulate.command_bench("curvature_loop", curvature_loop))
