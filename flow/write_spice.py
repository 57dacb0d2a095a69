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
RAILS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | \\(?P<escaped>\S+)
  | (?P<constant>\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<mark>[()\[\],;.:=])
""", re.S | re.X)


class NetlistError(Exception):
    """The netlist or the kit's files cannot be turned into SPICE."""


# VERILOG

def tokens(text, source):
    found, place = [], 0
    while place < len(text):
        match = TOKEN.match(text, place)
        if not match:
            line = text.count("\n", 0, place) + 1
            raise NetlistError(f"{source}:{line}: cannot parse the Verilog at {text[place:place + 30]!r}")
        if match.lastgroup != "space":
            kind = "name" if match.lastgroup == "escaped" else match.lastgroup
            found.append((kind, match.group(match.lastgroup), text.count("\n", 0, place) + 1))
        place = match.end()
    return found


class Reader:
    def __init__(self, text, source):
        self.items, self.place, self.source = tokens(text, source), 0, source

    def peek(self):
        return self.items[self.place] if self.place < len(self.items) else ("end", "", -1)

    def fail(self, message):
        kind, value, line = self.peek()
        where = f"line {line}" if line > 0 else "the end"
        raise NetlistError(f"{self.source}: {where}, at {value!r}: {message}")

    def take(self, kind=None, value=None):
        found = self.peek()
        if kind and found[0] != kind or value is not None and found[1] != value:
            self.fail(f"expected {value or kind}")
        self.place += 1
        return found[1]

    def next_is(self, value):
        return self.peek()[1] == value and self.peek()[0] in ("mark", "name")

    def range(self):
        """[msb:lsb] as the list of its indices, msb first, or None."""
        if not self.next_is("["):
            return None
        self.take("mark", "[")
        first = int(self.take("number"))
        self.take("mark", ":")
        last = int(self.take("number"))
        self.take("mark", "]")
        return list(range(first, last - 1, -1) if first >= last else range(first, last + 1))

    def names(self):
        found = [self.take("name")]
        while self.next_is(","):
            self.take("mark", ",")
            found.append(self.take("name"))
        self.take("mark", ";")
        return found

    def net(self, widths):
        """One bit: a scalar net, a bit of a bus, or a constant."""
        if self.peek()[0] == "constant":
            value = self.take("constant")
            if value not in CONSTANTS:
                self.fail("only 1'b0 and 1'b1 can stand for a net")
            return value
        name = self.take("name")
        if self.next_is("["):
            self.take("mark", "[")
            index = int(self.take("number"))
            if self.next_is(":"):
                self.fail("a part-select is more than one bit")
            self.take("mark", "]")
            if index not in (widths.get(name) or []):
                self.fail(f"{name} has no bit {index}")
            return f"{name}[{index}]"
        if widths.get(name):
            self.fail(f"{name} is a bus, so it needs a bit index here")
        return name


def read_verilog(path):
    """(ports as bits, assigns as (left, right), instances as (cell, name, {pin: bit})) of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run the flow first (make flow)")
    reader = Reader(path.read_text(), path)
    modules = sum(1 for kind, value, _ in reader.items if kind == "name" and value == "module")
    if modules != 1:
        raise NetlistError(f"{path} holds {modules} modules, where one flat module was expected")

    reader.take("name", "module")
    if reader.take("name") != TOP:
        reader.place -= 1
        reader.fail(f"the module is not {TOP}")
    header = []
    if reader.next_is("("):
        reader.take("mark", "(")
        while not reader.next_is(")"):
            header.append(reader.take("name"))
            if not reader.next_is(")"):
                reader.take("mark", ",")
        reader.take("mark", ")")
    reader.take("mark", ";")

    widths, ports, assigns, instances = {}, [], [], []
    while not reader.next_is("endmodule"):
        keyword = reader.take("name")
        if keyword in ("input", "output", "inout", "wire"):
            bits = reader.range()
            for name in reader.names():
                widths[name] = bits
                if keyword != "wire":
                    if name not in header:
                        reader.fail(f"the port {name} is not in the module's header")
                    ports += [f"{name}[{index}]" for index in bits] if bits else [name]
        elif keyword == "assign":
            left = reader.net(widths)
            reader.take("mark", "=")
            assigns.append((left, reader.net(widths)))
            reader.take("mark", ";")
        elif keyword in ("reg", "supply0", "supply1", "parameter", "localparam", "always", "initial", "generate"):
            reader.place -= 1
            reader.fail("a gate-level netlist of kit cells was expected")
        else:
            name = reader.take("name")
            reader.take("mark", "(")
            pins = {}
            while not reader.next_is(")"):
                if not reader.next_is("."):
                    reader.fail(f"{name} connects a pin by position; only .PIN(net) is read")
                reader.take("mark", ".")
                pin = reader.take("name")
                if pin in pins:
                    reader.fail(f"{name} connects the pin {pin} twice")
                reader.take("mark", "(")
                pins[pin] = None if reader.next_is(")") else reader.net(widths)
                reader.take("mark", ")")
                if not reader.next_is(")"):
                    reader.take("mark", ",")
            reader.take("mark", ")")
            reader.take("mark", ";")
            instances.append((keyword, name, pins))
    reader.take("name", "endmodule")
    if reader.peek()[0] != "end":
        reader.fail("text after endmodule")
    if missing := [name for name in header if name not in widths]:
        raise NetlistError(f"{path}: the ports {', '.join(missing)} have no direction")
    return ports, assigns, instances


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

def spice_name(bit):
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]$", r"\1", bit))


class Nets:
    """Bits joined by assigns. Each group takes a rail's name before a port's, and a port's before another."""

    def __init__(self, ports):
        self.parent, self.rank = {}, {bit: 0 for bit in CONSTANTS} | {bit: 1 for bit in ports}

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one != other:
            if self.rank.get(other, 2) < self.rank.get(one, 2):
                one, other = other, one
            self.parent[other] = one

    def groups(self):
        found = {}
        for bit in set(self.parent) | set(self.parent.values()):
            found.setdefault(self.find(bit), []).append(bit)
        return found


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_spice(netlist, cells, blackbox, output):
    ports, assigns, instances = read_verilog(netlist)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{netlist}: the ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    order, outputs = kit_ports(cells), kit_outputs(blackbox)

    nets = Nets(ports)
    for left, right in assigns:
        if left in CONSTANTS:
            raise NetlistError(f"{netlist}: an assign drives the constant {left}")
        nets.join(left, right)

    for root, bits in nets.groups().items():
        if len([bit for bit in bits if bit in CONSTANTS]) > 1:
            raise NetlistError(f"{netlist}: assigns join 1'b0 to 1'b1")

    def node(bit):
        root = nets.find(bit)
        return CONSTANTS.get(root, spice_name(root))

    # A port that an assign joins to a rail or to another port keeps its own node, through a 0 V source.
    shorts = []
    for root, bits in sorted(nets.groups().items()):
        for bit in sorted(bits):
            if bit != root and (bit in PORTS or bit in CONSTANTS):
                shorts.append(f"V{spice_name(bit)} {node(root)} {CONSTANTS.get(bit, spice_name(bit))} 0")

    lines, seen = [], {}
    for cell, name, pins in instances:
        if cell not in order:
            raise NetlistError(f"{netlist}: {name} is a {cell}, which is not in {cells}")
        if unknown := [pin for pin in pins if pin not in order[cell]]:
            raise NetlistError(f"{netlist}: {name} connects {', '.join(unknown)}, which {cell} does not have")
        nodes = []
        for pin in order[cell]:
            if pin in RAILS:
                if pins.get(pin) not in (None, "1'b1" if RAILS[pin] == "VDD" else "1'b0"):
                    raise NetlistError(f"{netlist}: {name} puts its supply pin {pin} on {pins[pin]}")
                nodes.append(RAILS[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                nodes.append(f"open_{spice_name(name)}_{pin}")
            else:
                raise NetlistError(f"{netlist}: {name} leaves its input {pin} unconnected, or {blackbox} has no output {pin} of {cell}")
        instance = "X" + spice_name(name)
        if instance.lower() in seen:
            raise NetlistError(f"{netlist}: {name} and {seen[instance.lower()]} both become {instance}")
        seen[instance.lower()] = name
        lines.append(" ".join([instance, *nodes, cell]))

    # Two bits whose SPICE names fold together would short nets silently.
    bits = {bit for _, _, pins in instances for bit in pins.values() if bit} | {bit for pair in assigns for bit in pair} | set(PORTS)
    folded = {}
    for bit in bits - set(CONSTANTS):
        folded.setdefault(spice_name(bit).lower(), set()).add(bit)
    if clash := [" and ".join(sorted(group)) for group in folded.values() if len(group) > 1]:
        raise NetlistError(f"{netlist}: the nets {'; '.join(clash)} share one SPICE name")
    if clash := [bit for bit in bits if spice_name(bit).upper() in ("VDD", "VSS") or spice_name(bit).startswith("open_")]:
        raise NetlistError(f"{netlist}: the nets {', '.join(sorted(clash))} take a name that this script gives to others")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([
        f"* Generated by flow/write_spice.py from the flow's routed netlist {shown(netlist)}",
        f".include {cells}",
        "",
        f".subckt {TOP} {' '.join(map(spice_name, PORTS))} VDD VSS",
        *lines, *shorts,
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
