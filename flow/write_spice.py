#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
NETLIST = ROOT / "build/flow/results/sky130hd/bandgap_trim_reg/base/6_final.v"
OUTPUT = ROOT / "build/flow/bandgap_trim_reg.spice"

TOP = "bandgap_trim_reg"
PORTS = ["RSTN", "SCK", "SDI", "SLD", "SDO", "TRIM[5]", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]
BUSES = {port.split("[")[0] for port in PORTS if "[" in port}
RAILS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

NAME = r"\\\S+|[A-Za-z_][\w$]*"
NET = rf"(?:{NAME})(?:\s*\[\d+\])?"
MODULE = re.compile(r"\s*module\s+(\w+)\s*\([^)]*\)\s*;(.*)endmodule\s*", re.S)
DECLARATION = re.compile(r"(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(\w+(?:\s*,\s*\w+)*)")
INSTANCE = re.compile(rf"(\w+)\s+({NAME})\s*\((.*)\)", re.S)
PIN = re.compile(rf"\.(\w+)\s*\(\s*({NET})?\s*\)")


class NetlistError(Exception):
    """The netlist or the kit's files cannot be turned into SPICE."""


# VERILOG
# The flow's netlist is flat: port declarations, wires, and kit cells connected by name. Anything else is refused
# rather than guessed at, an assign among them, because this register's netlist has none.

def unescaped(name):
    return re.sub(r"\s+", "", name.removeprefix("\\"))


def read_verilog(path):
    """(ports as bits, instances as (cell, name, {pin: net or None})) of the flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run the flow first (make flow)")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    module = MODULE.fullmatch(text)
    if not module or "module" in module[2].split():
        raise NetlistError(f"{path} is not one flat module")
    if module[1] != TOP:
        raise NetlistError(f"{path}: the module is {module[1]}, not {TOP}")

    ports, instances = [], []
    for statement in (part.strip() for part in module[2].split(";")):
        keyword = statement.split(maxsplit=1)[0] if statement else ""
        if keyword in ("", "wire"):
            continue
        if keyword in ("input", "output"):
            declaration = DECLARATION.fullmatch(statement)
            if not declaration:
                raise NetlistError(f"{path}: cannot read {statement!r}")
            _, first, last, names = declaration.groups()
            for name in re.split(r"\s*,\s*", names):
                bits = range(int(first), int(last) - 1, -1) if first else [None]
                ports += [name if bit is None else f"{name}[{bit}]" for bit in bits]
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise NetlistError(f"{path}: cannot read {statement[:60]!r}, which is not a kit cell connected by name")
        cell, name, connections = instance.groups()
        if PIN.sub("", connections).replace(",", "").strip():
            raise NetlistError(f"{path}: cannot read the connections of {unescaped(name)}")
        pins = {}
        for pin, net in PIN.findall(connections):
            if pin in pins:
                raise NetlistError(f"{path}: {unescaped(name)} connects the pin {pin} twice")
            pins[pin] = unescaped(net) if net else None
        instances.append((cell, unescaped(name), pins))
    return ports, instances


# KIT

def kit_ports(path):
    """{cell: ports in order} from the kit's SPICE."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; PDK_ROOT must name the kit")
    text = path.read_text().replace("\n+", " ")
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def kit_outputs(path):
    """{cell: its output pins} from the kit's blackbox Verilog."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; PDK_ROOT must name the kit")
    outputs = {}
    for cell, body in re.findall(r"(?ms)^module\s+(\S+)\s*\(.*?\);(.*?)^endmodule", path.read_text()):
        outputs[cell] = {name for line in re.findall(r"(?m)^\s*output\s+([^;]+);", body) for name in re.split(r"[\s,]+", line) if name}
    return outputs


# SPICE

def spice_name(net):
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]$", r"\1", net))


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_spice(netlist, cells, blackbox, output):
    ports, instances = read_verilog(netlist)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{netlist}: the ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    order, outputs = kit_ports(cells), kit_outputs(blackbox)

    lines, nets = [], set()
    for cell, name, pins in instances:
        if cell not in order:
            raise NetlistError(f"{netlist}: {name} is a {cell}, which is not in {cells}")
        if unknown := [pin for pin in pins if pin not in order[cell]]:
            raise NetlistError(f"{netlist}: {name} connects {', '.join(unknown)}, which {cell} does not have")
        nodes = []
        for pin in order[cell]:
            if pin in RAILS:
                if pins.get(pin) is not None:
                    raise NetlistError(f"{netlist}: {name} connects its supply pin {pin} to {pins[pin]}")
                nodes.append(RAILS[pin])
            elif pins.get(pin) is not None:
                if pins[pin] in BUSES:
                    raise NetlistError(f"{netlist}: {pins[pin]} is a bus, so {name} needs one bit of it on {pin}")
                nets.add(pins[pin])
                nodes.append(spice_name(pins[pin]))
            elif pin in outputs.get(cell, ()):
                nodes.append(f"open_{spice_name(name)}_{pin}")
            else:
                raise NetlistError(f"{netlist}: {name} leaves its input {pin} unconnected")
        lines.append(" ".join(["X" + spice_name(name), *nodes, cell]))

    # Ports that no cell reaches, and nets whose SPICE names fold together, would go unnoticed in the deck.
    if unused := [port for port in PORTS if port not in nets]:
        raise NetlistError(f"{netlist}: no cell connects {', '.join(unused)}")
    folded = {}
    for net in nets:
        folded.setdefault(spice_name(net).lower(), set()).add(net)
    if clash := [" and ".join(sorted(group)) for group in folded.values() if len(group) > 1]:
        raise NetlistError(f"{netlist}: the nets {'; '.join(clash)} share one SPICE name")
    if clash := sorted(net for net in nets if spice_name(net).upper() in RAILS.values() or net.startswith("open_")):
        raise NetlistError(f"{netlist}: the nets {', '.join(clash)} take a name that this script gives to others")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([
        f"* Generated by flow/write_spice.py from the flow's routed netlist {shown(netlist)}",
        f".include {cells}",
        "",
        f".subckt {TOP} {' '.join(map(spice_name, PORTS))} VDD VSS",
        *lines,
        f".ends {TOP}", ""]))
    return len(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the routed trim register as the kit's standard cells in SPICE.")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--cells", default=KIT / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--blackbox", default=KIT / "verilog/sky130_fd_sc_hd__blackbox.v")
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        count = write_spice(arguments.netlist, arguments.cells, arguments.blackbox, arguments.output)
    except NetlistError as reason:
        print(f"write_spice.py: {reason}", file=sys.stderr)
        return 1
    print(f"write_spice.py: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
