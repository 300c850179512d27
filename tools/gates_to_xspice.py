#!/usr/bin/env python3
"""Write the converter logic's gate netlist as XSPICE digital primitives.

The input is the JSON that flow/synth_gates.ys writes: the RTL synthesised to Yosys's own simple
gates, flip-flops and latches. The output is one subcircuit, with analog-to-digital bridges at the
inputs and digital-to-analog bridges at the outputs. Unlike a co-simulated Verilog view, every XSPICE
primitive steps back with the analog solver when it rejects a time step, so the codes of a long
mixed run stay exact.

usage: gates_to_xspice.py GATES.json OUT.spice
"""

import json
import re
import sys

MODULE = "isetta_fdc"
SUBCKT = "isetta_fdc_xspice"
BANKS = {"even": "q", "odd": "o"}    # the samplers' output names of each bank
PINS = (["clk", "en"]
        + [f"{prefix}{ring}{k}" for prefix in BANKS.values() for ring in "ab" for k in range(1, 8)]
        + [f"code{k}" for k in range(4)]
        + ["valid", "vdd", "vss"])
INPUTS = PINS[:30]
OUTPUTS = PINS[30:35]

# Nominal timing of the view, in the range of the kit's typical cells: it sets the order of events
# within a clock period, not the logic's timing, which the flow checks.
GATE_DELAY = "50p"
CLOCK_TO_Q = "140p"
RESET_DELAY = "140p"
EDGE_DELAY = "10p"      # the flop primitive adds this to either delay (its default is 1 ns)

# Two-input gates map one to one; the inverter has a primitive of its own.
GATES = {"$_AND_": "d_and", "$_NAND_": "d_nand", "$_OR_": "d_or", "$_NOR_": "d_nor",
         "$_XOR_": "d_xor", "$_XNOR_": "d_xnor"}


class NetlistError(Exception):
    pass


def port_pin(bit):
    """Subcircuit pin of a port bit such as even_a[0]."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", bit)
    name, index = match.group(1), match.group(2)
    if index is None and name in ("clk", "en", "valid"):
        return name
    if index is not None:
        index = int(index)
        bank, _, ring = name.partition("_")
        if bank in BANKS and ring in ("a", "b") and index < 7:
            return f"{BANKS[bank]}{ring}{index + 1}"
        if name == "code" and index < 4:
            return f"code{index}"
    raise NetlistError(f"port bit {bit} has no pin on the subcircuit")


def convert(design):
    try:
        module = design["modules"][MODULE]
    except KeyError:
        raise NetlistError(f"module {MODULE} is not in the netlist") from None

    # NETS
    # Every bit is a digital node; port bits take the name of their pin.
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to a constant")
            bit_name = name if len(port["bits"]) == 1 else f"{name}[{index}]"
            names[bit] = "d_" + port_pin(bit_name)
    missing = sorted(set(f"d_{pin}" for pin in INPUTS + OUTPUTS) - set(names.values()))
    if missing:
        raise NetlistError(f"no port bit for {', '.join(missing)}")

    lines = []
    constants = set()

    def node(bit):
        if isinstance(bit, str):
            if bit not in ("0", "1"):
                raise NetlistError(f"bit value {bit!r} has no digital level")
            constants.add(bit)
            return f"d_tie{bit}"
        return names.setdefault(bit, f"d_n{bit}")

    def single(cell, connections, pin):
        bits = connections.get(pin)
        if bits is None or len(bits) != 1:
            raise NetlistError(f"cell {cell} has no single-bit pin {pin}")
        return node(bits[0])

    # CELLS
    counts = {}
    reset_inverters = {}
    enable_inverters = {}
    for index, (cell, body) in enumerate(sorted(module["cells"].items())):
        kind, connections = body["type"], body["connections"]
        counts[kind] = counts.get(kind, 0) + 1
        tag = f"{index}"
        if kind in GATES:
            a, b, y = (single(cell, connections, pin) for pin in "ABY")
            lines.append(f"ag{tag} [{a} {b}] {y} {GATES[kind]}")
        elif kind == "$_NOT_":
            a, y = (single(cell, connections, pin) for pin in "AY")
            lines.append(f"ai{tag} {a} {y} d_inv")
        elif kind == "$_BUF_":
            a, y = (single(cell, connections, pin) for pin in "AY")
            lines.append(f"ab{tag} {a} {y} d_buf")
        elif kind in ("$_DFF_P_", "$_DFF_PN0_"):
            d, c, q = (single(cell, connections, pin) for pin in "DCQ")
            reset = "null"
            if kind == "$_DFF_PN0_":
                # The primitive's reset is active high, so one inverter serves each reset net.
                low = single(cell, connections, "R")
                if low not in reset_inverters:
                    reset_inverters[low] = f"d_rst{len(reset_inverters)}"
                    lines.append(f"ar{len(reset_inverters) - 1} {low} {reset_inverters[low]} d_inv")
                reset = reset_inverters[low]
            lines.append(f"af{tag} {d} {c} null {reset} {q} null d_flop")
        elif kind == "$_DLATCH_N_":
            # The primitive is transparent while its enable is high, so the enable is inverted.
            d, low, q = (single(cell, connections, pin) for pin in "DEQ")
            if low not in enable_inverters:
                enable_inverters[low] = f"d_open{len(enable_inverters)}"
                lines.append(f"ae{len(enable_inverters) - 1} {low} {enable_inverters[low]} d_inv")
            lines.append(f"al{tag} {d} {enable_inverters[low]} null null {q} null d_latch")
        else:
            raise NetlistError(f"cell {cell} of type {kind} has no XSPICE primitive here")

    for level in sorted(constants):
        lines.append(f"at{level} d_tie{level} {'d_one' if level == '1' else 'd_zero'}")
    return lines, counts


def render(lines, counts, source):
    summary = ", ".join(f"{n} {kind}" for kind, n in sorted(counts.items()))
    inputs = " ".join(f"%vd({pin} vss)" for pin in INPUTS)
    digital_in = " ".join(f"d_{pin}" for pin in INPUTS)
    digital_out = " ".join(f"d_{pin}" for pin in OUTPUTS)
    outputs = " ".join(f"%vd({pin} vss)" for pin in OUTPUTS)
    text = [
        f"* Generated by tools/gates_to_xspice.py from {source}; do not edit.",
        f"* The converter logic as XSPICE digital primitives: {summary}.",
        f".subckt {SUBCKT} {' '.join(PINS)}",
        "",
        "* INPUT BRIDGES",
        "* Both bridges take their levels from vss, so that the view follows the bench's ground.",
        f"ain [{inputs}]",
        f"+ [{digital_in}] fdc_in",
        ".model fdc_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p",
        "",
        "* LOGIC",
        *lines,
        f".model d_and d_and rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_nand d_nand rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_or d_or rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_nor d_nor rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_xor d_xor rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_xnor d_xnor rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_inv d_inverter rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model d_buf d_buffer rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        "* A flip-flop powers up unknown, as a kit flop holds no defined state before its reset.",
        f".model d_flop d_dff clk_delay={CLOCK_TO_Q} reset_delay={RESET_DELAY}",
        f"+ rise_delay={EDGE_DELAY} fall_delay={EDGE_DELAY} ic=2",
        f".model d_latch d_dlatch data_delay={CLOCK_TO_Q} enable_delay={CLOCK_TO_Q}",
        f"+ set_delay={RESET_DELAY} reset_delay={RESET_DELAY} rise_delay={EDGE_DELAY} fall_delay={EDGE_DELAY} ic=2",
        ".model d_one d_pullup",
        ".model d_zero d_pulldown",
        "",
        "* OUTPUT BRIDGES",
        f"aout [{digital_out}]",
        f"+ [{outputs}] fdc_out",
        ".model fdc_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p",
        "",
        f".ends {SUBCKT}",
    ]
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            design = json.load(handle)
        lines, counts = convert(design)
    except (OSError, ValueError, NetlistError) as err:
        print(f"gates_to_xspice: {err}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(render(lines, counts, source))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
