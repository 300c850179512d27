#!/usr/bin/env python3
"""Turn the routed CDL of isetta_fdc into the SPICE subcircuit that the benches simulate.

usage: cdl_to_spice.py ROUTED.cdl KIT_CELLS.spice WIRE_CAPS.txt OUT.spice
"""

import math
import re
import sys

MODULE = "isetta_fdc"

# The supply bench connects the subcircuit by position, so any other order is an error.
PINS = (["clk"] + [f"code_{k}" for k in range(4)] + ["en"]
        + [f"even_{ring}_{k}" for ring in "ab" for k in range(7)]
        + [f"odd_{ring}_{k}" for ring in "ab" for k in range(7)]
        + ["valid", "vss", "vdd"])


class NetlistError(Exception):
    pass


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def kit_pins(path):
    pins = {}
    for line in logical_lines(path):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def wire_caps(path):
    """Net name and farads, a line each, as flow/isetta_fdc_caps.tcl writes them."""
    caps = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                farads = float(fields[1]) if len(fields) == 2 else math.nan
            except ValueError:
                farads = math.nan
            if not 0 <= farads < 1e-12:
                raise NetlistError(f"{path}: unreadable or implausible line: {line.strip()[:60]}")
            caps.append((fields[0], farads))
    if not caps:
        raise NetlistError(f"no wire capacitance in {path}")
    return caps


def convert(cdl_path, kit, caps):
    names = {}

    # Bus bits such as last_a\[6\] become last_a_6, in lower case like the rest of the project.
    def net(name):
        plain = name.replace("\\", "")
        mapped = re.sub(r"\[(\d+)\]", r"_\1", plain).lower()
        if not re.fullmatch(r"[a-z0-9_]+", mapped):
            raise NetlistError(f"net {name} has no plain SPICE name")
        if names.setdefault(mapped, plain) != plain:
            raise NetlistError(f"nets {names[mapped]} and {plain} both become {mapped}")
        return mapped

    header = None
    body = []
    ended = False
    instances = set()
    for line in logical_lines(cdl_path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if header is not None or fields[1] != MODULE:
                raise NetlistError(f"unexpected subcircuit {fields[1]}")
            header = [net(pin) for pin in fields[2:]]
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and header is not None and not ended:
            label, nodes, cell = keyword, fields[1:-1], fields[-1]
            if cell not in kit:
                raise NetlistError(f"{label} is a {cell}, which the kit's cell netlist lacks")
            if len(nodes) != len(kit[cell]):
                raise NetlistError(f"{label} has {len(nodes)} nodes, {cell} has {len(kit[cell])} pins")
            if label in instances:
                raise NetlistError(f"instance {label} appears twice")
            instances.add(label)
            body.append(" ".join([label] + [net(node) for node in nodes] + [cell]))
        else:
            raise NetlistError(f"unexpected line: {line[:60]}")

    if header is None or not ended:
        raise NetlistError(f"no complete subcircuit {MODULE}")
    if header != PINS:
        raise NetlistError(f"pins are {' '.join(header)}, expected {' '.join(PINS)}")

    # WIRE LOADS
    used = set(header) | {node for line in body for node in line.split()[1:-1]}
    loads = []
    for name, farads in caps:
        mapped = net(name)
        if mapped not in used:
            raise NetlistError(f"wire capacitance of net {name}, which no cell or pin uses")
        if farads > 0:
            loads.append(f"cwire{len(loads)} {mapped} vss {farads * 1e15:.4f}f")
    return header, body, loads


def sum_ff(loads):
    return sum(float(line.split()[-1].rstrip("f")) for line in loads)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cdl_path, kit_path, caps_path, target = argv[1:]
    try:
        header, body, loads = convert(cdl_path, kit_pins(kit_path), wire_caps(caps_path))
    except (OSError, NetlistError) as err:
        print(f"cdl_to_spice: {err}", file=sys.stderr)
        return 1
    text = [f"* Routed netlist of {MODULE}, written by OpenROAD's write_cdl; do not edit.",
            f"* {len(body)} kit cells of sky130_fd_sc_hd, with taps, decaps and fillers,",
            f"* and {len(loads)} wire loads, {sum_ff(loads):.1f} fF in all, from OpenRCX.",
            f".subckt {MODULE} {' '.join(header)}",
            *body,
            *loads,
            f".ends {MODULE}"]
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
