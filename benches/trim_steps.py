import re
import sys

import measure
from trim import NODESET_SPREAD, ROOT

sys.path.insert(0, str(ROOT))
from model import simulate  # noqa: E402
from model.core import ModelError  # noqa: E402

# VCODE carries the signed code as a voltage and the TRIM pins follow it bit by bit, so one DC sweep visits every code.
# Under signoff's ngbehavior=hsa each point of that sweep is a new operating point, which gmin stepping finds in about
# a second. Nodesets cut that to a few Newton steps. They are taken at codes -32, 0 and +31 and given only to nodes
# that stay within NODESET_SPREAD over the codes: with the select lines and the tree held at code 0 as well, Newton
# failed at ff and every code went through gmin stepping. reltol is tightened as in the trim bench, because at 1e-4
# the Newton steps ended up to 50 uV from the gmin-stepped answer, a twentieth of a step.
BITS = [f"BTRIM{bit} trim{bit}_drive 0 V = {{vdd}} * (floor(v(word)/{2**bit} + 1e-6) - 2*floor(v(word)/{2**(bit + 1)} + 1e-6))"
        for bit in range(5, -1, -1)]
TAU_CODES = (measure.TRIM_LOW, 0, measure.TRIM_HIGH)


def circuit(nodesets=None):
    lines = ["* SUPPLY", "VSUP vsup 0 {vdd}",
             "* INPUTS", "VPD pd_drive 0 0", "VTM1 tm1_drive 0 0", "VTM0 tm0_drive 0 0",
             "VCODE code 0 0", "BWORD word 0 V = floor(v(code) + 0.5) + (v(code) < -0.5 ? 64 : 0)", *BITS,
             *[f"RTRIM{bit} trim{bit}_drive trim{bit} 1k" for bit in range(6)],
             "* DUT", f".include {ROOT / 'cells/bandgap.spice'}", f".include {ROOT / 'cells/bandgap_opamp.spice'}",
             "XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest bandgap",
             f".include {ROOT / 'benches/pins.spice'}",
             # A small-signal current into VREF sees the tap, the tree and Rd0 in series, in parallel with C1 and the
             # DAC load, so the -3 dB point of the impedance gives the time constant of the whole output path.
             "* PROBE", "IPROBE 0 vref dc 0 ac 1", ".save v(vref)"]
    return lines + ([f".include {nodesets}", ".option reltol=1e-6"] if nodesets else [])


def tau_commands(code):
    return [f"alter vcode dc = {code}", "op", "ac dec 40 100 10meg", "let impedance = abs(v(vref))",
            "let resistance = impedance[0]", "let f_corner = 0", "meas ac f_corner when impedance=resistance/sqrt(2)",
            "let tau = 1/(2*pi*f_corner)", f"echo \"code = {code}\" >> trim_steps_tau.txt", "print tau >> trim_steps_tau.txt"]


def start_nodes(setting):
    """The operating point at codes -32, 0 and +31 by gmin stepping, as {code: {node: volts}}."""
    commands = []
    for code in TAU_CODES:
        commands += [f"alter vcode dc = {code}", "op", f"wrnodev trim_steps_start_{code}.ic"]
    simulate.run_deck(setting, "trim_steps_start", circuit() + simulate.control(*commands), [])
    nodes = {}
    for code in TAU_CODES:
        found = setting.folder / f"trim_steps_start_{code}.ic"
        if not found.is_file():
            raise ModelError(f"{found} is missing, so the operating point at code {code} was not written")
        nodes[code] = {node: float(value) for node, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", found.read_text())}
    return nodes


def write_fixed_nodesets(path, nodes):
    """Nodesets at code 0 for the nodes that hardly move with the code; the others are left to Newton."""
    lines = [f".nodeset v({node})={value:.9g}" for node, value in nodes[0].items()
             if max(codes.get(node, value) for codes in nodes.values()) - min(codes.get(node, value) for codes in nodes.values()) < NODESET_SPREAD]
    path.write_text("\n".join(lines) + "\n")
    return path


def trim_steps(setting):
    nodesets = write_fixed_nodesets(setting.folder / "trim_steps_nodesets.spice", start_nodes(setting))
    (setting.folder / "trim_steps_tau.txt").unlink(missing_ok=True)
    commands = [f"dc vcode {measure.TRIM_LOW} {measure.TRIM_HIGH} 1", "wrdata trim_steps_codes.txt v(vref)"]
    for code in TAU_CODES:
        commands += tau_commands(code)
    simulate.run_deck(setting, "trim_steps", circuit(nodesets) + simulate.control(*commands), ["trim_steps_codes.txt"])
    return measure.trim_steps(setting.folder)


if __name__ == "__main__":
    sys.exit(simulate.command_bench("trim_steps", trim_steps))
