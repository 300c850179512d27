#!/usr/bin/env python3

import argparse
import os
import re
import sys

MODULE = "isetta_fdc"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUBCKT_PINS = (["clk", "en"]
               + [f"qa{k}" for k in range(1, 8)]
               + [f"qb{k}" for k in range(1, 8)]
               + [f"code{k}" for k in range(4)]
               + ["valid", "vdd", "vss"])
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"


class NetlistError(Exception):
    pass


def port_pin(bit):
    """SPICE pin of a Verilog port bit such as ring_a[0]."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", bit)
    name, index = match.group(1), match.group(2)
    if index is None and name in ("clk", "en", "valid"):
        return name
    if index is not None:
        index = int(index)
        if name == "ring_a" and index < 7:
            return f"qa{index + 1}"
        if name == "ring_b" and index < 7:
            return f"qb{index + 1}"
        if name == "code" and index < 4:
            return f"code{index}"
    raise NetlistError(f"port bit {bit} has no pin on the subcircuit")


# KIT FILES

def read_subckts(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def read_directions(path):
    """Direction of every signal pin of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    direction_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = cell_re.match(line)
            if match:
                cell, pin = match.group(1), None
                directions[cell] = {}
                continue
            match = pin_re.match(line)
            if match and cell:
                pin = match.group(1)
                continue
            match = direction_re.match(line)
            if match and cell and pin:
                directions[cell][pin] = match.group(1)
                pin = None
    if not directions:
        raise NetlistError(f"no cell found in {path}")
    return directions


# VERILOG READER

TOKEN_RE = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:;,.{}=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"cannot read Verilog at line {line}: {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of Verilog")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r} in Verilog, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name in Verilog, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an integer in Verilog, found {value!r}")
        return int(value)


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}   # port name -> input, output, inout
        self.ranges = {}       # signal name -> (msb, lsb) or None
        self.assigns = []      # (lhs bits, rhs bits)
        self.instances = []    # (cell, instance, {pin: bit or None})

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"signal {name} is not declared")
        span = self.ranges[name]
        if span is None:
            return [name]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def read_expression(reader, module):
    """Bits of a net expression, most significant first; constants as '0' or '1'."""
    kind, value = reader.peek()
    if value == "{":
        reader.take("{")
        bits = read_expression(reader, module)
        while reader.peek()[1] == ",":
            reader.take(",")
            bits += read_expression(reader, module)
        reader.take("}")
        return bits
    if kind == "number":
        reader.take()
        match = re.fullmatch(r"(\d+)'[sS]?([bB])([01_]+)", value)
        if not match:
            raise NetlistError(f"constant {value} is not a plain binary constant")
        width, digits = int(match.group(1)), match.group(3).replace("_", "")
        return list(digits.rjust(width, "0")[-width:])
    name = reader.name()
    if reader.peek()[1] == "[":
        reader.take("[")
        high = reader.integer()
        low = high
        if reader.peek()[1] == ":":
            reader.take(":")
            low = reader.integer()
        reader.take("]")
        step = -1 if high >= low else 1
        bits = [f"{name}[{i}]" for i in range(high, low + step, step)]
        declared = set(module.bits(name))
        for bit in bits:
            if bit not in declared:
                raise NetlistError(f"bit {bit} is outside the declared range of {name}")
        return bits
    return module.bits(name)


def read_declaration(reader, module, keyword):
    span = None
    if reader.peek()[1] == "[":
        reader.take("[")
        msb = reader.integer()
        reader.take(":")
        lsb = reader.integer()
        reader.take("]")
        span = (msb, lsb)
    while True:
        name = reader.name()
        if name in module.ranges and module.ranges[name] != span:
            raise NetlistError(f"signal {name} is declared with two ranges")
        module.ranges[name] = span
        if keyword in ("input", "output", "inout"):
            module.directions[name] = keyword
        if reader.peek()[1] != ",":
            break
        reader.take(",")
    reader.take(";")


def read_instance(reader, module, cell):
    instance = reader.name()
    reader.take("(")
    pins = {}
    while reader.peek()[1] != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        bits = [] if reader.peek()[1] == ")" else read_expression(reader, module)
        reader.take(")")
        if len(bits) > 1:
            raise NetlistError(f"{instance}.{pin} of {cell} is connected to {len(bits)} bits")
        if pin in pins:
            raise NetlistError(f"{instance}.{pin} of {cell} is connected twice")
        pins[pin] = bits[0] if bits else None
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module.instances.append((cell, instance, pins))


def read_verilog(path):
    with open(path) as handle:
        reader = Reader(tokenize(handle.read()))
    modules = []
    while reader.peek()[0] is not None:
        reader.take("module")
        module = Module(reader.name())
        reader.take("(")
        while reader.peek()[1] != ")":
            module.port_order.append(reader.name())
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        while True:
            kind, value = reader.peek()
            if value == "endmodule":
                reader.take()
                break
            if value in ("input", "output", "inout", "wire"):
                reader.take()
                read_declaration(reader, module, value)
            elif value == "assign":
                reader.take()
                lhs = read_expression(reader, module)
                reader.take("=")
                rhs = read_expression(reader, module)
                reader.take(";")
                if len(lhs) != len(rhs):
                    raise NetlistError(f"assign of {len(rhs)} bits to {len(lhs)} bits")
                module.assigns.append((lhs, rhs))
            elif kind == "name":
                reader.take()
                read_instance(reader, module, value)
            else:
                raise NetlistError(f"unsupported Verilog statement at {value!r}")
        modules.append(module)
    return modules


# NET MERGING

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name[0].isalpha():
        name = "n" + name.strip("_")
    return name.lower()


def convert(module, subckts, directions):
    if module.name != MODULE:
        raise NetlistError(f"top module is {module.name}, expected {MODULE}")

    # PORTS
    port_bits = {}
    for port in module.port_order:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        for bit in module.bits(port):
            port_bits[bit] = port_pin(bit)
    expected = set(SUBCKT_PINS) - {"vdd", "vss"}
    if set(port_bits.values()) != expected:
        missing = sorted(expected - set(port_bits.values()))
        raise NetlistError(f"ports do not cover the subcircuit pins, missing {missing}")

    # ASSIGNS
    nets = Nets()
    for lhs, rhs in module.assigns:
        for left, right in zip(lhs, rhs):
            if right in ("0", "1") or left in ("0", "1"):
                raise NetlistError(f"constant assigned to {left}, map constants to tie cells")
            nets.union(left, right)
    names = {}
    for bit, pin in port_bits.items():
        root = nets.find(bit)
        if root in names and names[root] != pin:
            raise NetlistError(f"ports {names[root]} and {pin} are shorted by an assign")
        names[root] = pin
    used = set(SUBCKT_PINS)

    def net_name(bit):
        root = nets.find(bit)
        if root not in names:
            name = spice_name(root)
            if name in used:
                raise NetlistError(f"net {root} collides with another net as {name}")
            used.add(name)
            names[root] = name
        return names[root]

    # INSTANCES
    drivers = {}
    lines = []
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell not in subckts:
            raise NetlistError(f"cell {cell} ({instance}) is not in the kit's cell netlist")
        if cell not in directions:
            raise NetlistError(f"cell {cell} ({instance}) is not in the Liberty file")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_").lower()
        if label in instance_names:
            raise NetlistError(f"instance name {label} is used twice")
        instance_names.add(label)
        order = subckts[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of {instance} is not a signal pin of {cell}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"pin {pin} of {cell} has no known direction")
            bit = pins.get(pin)
            if bit in ("0", "1"):
                raise NetlistError(f"{instance}.{pin} is tied to a constant, map it to a tie cell")
            if bit is None:
                if direction == "input":
                    raise NetlistError(f"input {instance}.{pin} of {cell} is unconnected")
                name = f"{label}_{pin.lower()}_open"
                if name in used:
                    raise NetlistError(f"open net {name} collides with another net")
                used.add(name)
                nodes.append(name)
                continue
            name = net_name(bit)
            if direction == "output":
                if name in drivers:
                    raise NetlistError(f"net {name} is driven by {drivers[name]} and {instance}.{pin}")
                drivers[name] = f"{instance}.{pin}"
            nodes.append(name)
        lines.append(" ".join([label] + nodes + [cell]))

    # DRIVERS
    for bit, pin in port_bits.items():
        direction = module.directions[re.sub(r"\[\d+\]$", "", bit)]
        if direction == "input":
            if pin in drivers:
                raise NetlistError(f"input {pin} is also driven by {drivers[pin]}")
            drivers[pin] = "port"
        elif direction == "output" and pin not in drivers:
            raise NetlistError(f"output {pin} has no driver")
        elif direction == "inout":
            raise NetlistError(f"inout port {bit} is not supported")
    loads = {node for line in lines for node in line.split()[1:-1]}
    for node in sorted(loads - set(drivers) - {"vdd", "vss"}):
        if not node.endswith("_open"):
            raise NetlistError(f"net {node} has no driver")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description="Turn the gate-level Verilog of isetta_fdc into one SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="gate-level Verilog written by Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    pdk = os.environ.get("PDK_ROOT")
    parser.add_argument("--cells", default=pdk and os.path.join(pdk, KIT, "spice/sky130_fd_sc_hd.spice"),
                        help="the kit's cell netlist (default from PDK_ROOT)")
    parser.add_argument("--liberty", default=pdk and os.path.join(pdk, KIT, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="a Liberty file of the kit, for pin directions (default from PDK_ROOT)")
    args = parser.parse_args()
    if not args.cells or not args.liberty:
        parser.error("PDK_ROOT is not set, give --cells and --liberty")

    try:
        modules = read_verilog(args.verilog)
        if len(modules) != 1:
            raise NetlistError(f"{args.verilog} holds {len(modules)} modules, expected one flat module")
        lines = convert(modules[0], read_subckts(args.cells), read_directions(args.liberty))
    except (NetlistError, OSError) as error:
        sys.exit(f"cells_to_spice: {error}")

    text = [f"* Generated by tools/cells_to_spice.py from {args.verilog}, do not edit",
            "* " + f"{len(lines)} kit cells of sky130_fd_sc_hd, supplies on vdd and vss",
            ".subckt " + MODULE + " " + " ".join(SUBCKT_PINS)]
    text += lines
    text.append(".ends " + MODULE)
    directory = os.path.dirname(args.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
