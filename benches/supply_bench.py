#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "benches/package.spice"

# The active current is stated at typical only, and its run with the routed logic switching is
# the costly part of this bench.
ACTIVE_CORNERS = {"tt_027C_1v80"}

PERIOD = 10e-9
EN_RISE = 20e-9
MID = 0.6
PIN_LOW, PIN_HIGH = 0.45, 0.75

# POWER-DOWN WINDOWS
# Two consecutive windows of whole clock periods from a rising edge, so that settling shows.
PD_WINDOWS = [(102e-9, 202e-9), (202e-9, 302e-9)]

# ACTIVE WINDOW
# It opens at the first rising clock edge at least 100 ns after valid rises in the same run, so it
# follows the blanking count of the logic.
AFTER_VALID = 100e-9
ACTIVE_PERIODS = 30
ACTIVE_CEILING = 3e-6     # a run in which valid has not risen by then fails

# SUPPLY GROUPS
# Each block's vdd pin gets a meter in the bench's copy of isetta_top and isetta_front. The header
# also has a meter on its ring rail, which splits the rings' current from the header's own.
SUPPLY_OF = {
    "isetta_ctrl": "vdd_ctrl",
    "isetta_header": "vdd_header",
    "isetta_core": "vdd_ring",
    "isetta_wells": "vdd_ring",
    "isetta_restore": "vdd_restore",
    "isetta_sampler": "vdd_sample",
    "isetta_clamp": "vdd_clamp",
}
ASSEMBLIES = {"isetta_top": "ip/isetta_top.spice", "isetta_front": "ip/isetta_front.spice"}
LEAVES = "ip/{cell}.spice"
RAIL_PORT = "vddr"        # the header's ring rail
OUTPUTS = ["code0", "code1", "code2", "code3", "valid"]

TABLE = [
    ("rings and their networks, through the headers", ["vrail_a", "vrail_b", "vring"], []),
    ("headers, with rail tie and decap", ["vhead"], ["vrail_a", "vrail_b"]),
    ("restorers", ["vrestore"], []),
    ("samplers", ["vsample"], []),
    ("control: first clock gate, clock gate and its buffer, enable buffers", ["vctrl"], []),
    ("input floors and their reference", ["vclamp"], []),
    ("logic, routed cells and wires", ["vlogic"], []),
]


class BenchError(RuntimeError):
    pass


# NETLISTS

def card_words(text):
    """Words of every card of a netlist, continuation lines joined, comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and not words[0].startswith("*"):
            yield line, words


def read_subckts(path):
    """Port lists and body lines of the subcircuits of one file, continuation lines joined."""
    subckts, name = {}, None
    for line, words in card_words(Path(path).read_text()):
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            subckts[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            subckts[name][1].append(line)
    return subckts


def ports_of(cell):
    path = ROOT / (ASSEMBLIES.get(cell) or LEAVES.format(cell=cell))
    subckts = read_subckts(path)
    if cell not in subckts:
        raise BenchError(f"no subcircuit {cell} in {path}")
    return subckts[cell][0]


def metered(cell, children):
    """Copy of an assembly whose blocks draw vdd through ports of their own.

    children maps a metered assembly used inside this one to its extra ports. Returns the copy's
    text and the ports it adds in place of vdd.
    """
    ports, body = read_subckts(ROOT / ASSEMBLIES[cell])[cell]
    if "vdd" not in ports:
        raise BenchError(f"{cell} has no vdd port")
    extra = []

    def add(port):
        if port not in extra:
            extra.append(port)

    lines = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            if "vdd" in words[1:]:
                raise BenchError(f"{cell}: {words[0]} sits on vdd outside any block")
            lines.append(line)
            continue
        label, nodes, child = words[0], words[1:-1], words[-1]
        child_ports = ports_of(child)
        if len(nodes) != len(child_ports):
            raise BenchError(f"{cell}: {label} has {len(nodes)} nodes, {child} has {len(child_ports)} ports")
        connected = dict(zip(child_ports, nodes))
        if child in children:
            supply = connected.pop("vdd")
            if supply != "vdd":
                raise BenchError(f"{cell}: {label} takes vdd from {supply}")
            nodes = list(connected.values()) + children[child]
            for port in children[child]:
                add(port)
            child = child + "_metered"
        elif child in SUPPLY_OF:
            if connected.get("vdd") != "vdd":
                raise BenchError(f"{cell}: {label} takes vdd from {connected.get('vdd')}")
            connected["vdd"] = SUPPLY_OF[child]
            add(SUPPLY_OF[child])
            if child == "isetta_header":
                rail = connected[RAIL_PORT]
                connected[RAIL_PORT] = rail + "_out"
                add(rail + "_out")
                add(rail)
            nodes = list(connected.values())
        elif "vdd" in nodes:
            raise BenchError(f"{cell}: {label} ({child}) is on vdd but has no supply group")
        lines.append(" ".join([label] + nodes + [child]))

    kept = [port for port in ports if port != "vdd"]
    text = "\n".join([f".subckt {cell}_metered {' '.join(kept + extra)}", *lines, f".ends {cell}_metered"])
    return text + "\n", extra


def circuit():
    front, front_extra = metered("isetta_front", {})
    top, top_extra = metered("isetta_top", {"isetta_front": front_extra})
    top_ports = [port for port in ports_of("isetta_top") if port != "vdd"] + top_extra
    nodes = ["0" if port == "vss" else port for port in top_ports]
    instance = "xtop " + " ".join(nodes) + " isetta_top_metered\n"

    rails = [port[:-len("_out")] for port in top_extra if port.endswith("_out")]
    if sorted(rails) != ["vddr_a", "vddr_b"]:
        raise BenchError(f"header rails are {rails}, expected vddr_a and vddr_b")
    meters = {"vctrl": ("vdd", "vdd_ctrl"), "vhead": ("vdd", "vdd_header"), "vring": ("vdd", "vdd_ring"),
              "vrestore": ("vdd", "vdd_restore"), "vsample": ("vdd", "vdd_sample"), "vclamp": ("vdd", "vdd_clamp"),
              "vlogic": ("vdd", "vdd_logic"), "vrail_a": ("vddr_a_out", "vddr_a"),
              "vrail_b": ("vddr_b_out", "vddr_b")}
    fed = {node for pair in meters.values() for node in pair}
    missing = [port for port in top_extra if port not in fed]
    if missing:
        raise BenchError(f"supply ports without a meter: {missing}")
    meter_lines = "".join(f"{name} {high} {low} 0\n" for name, (high, low) in meters.items())
    return front + top + instance, meter_lines, list(meters)


# JUNCTIONS
# A transistor without drain and source areas has no junction capacitance in ngspice, as in the
# kit's plain cell netlists, so every one that is simulated must carry them.
TRANSISTOR = re.compile(r"sky130_fd_pr__(special_)?[np]fet\w*", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")


def bare_transistors(text):
    """Subcircuits whose simulated definition, the first of its name, has a transistor without
    its junction areas, each with one such device."""
    found, seen, name, first = {}, set(), None, False
    for line, words in card_words(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            first = name not in seen
            seen.add(name)
        elif keyword == ".ends":
            name = None
        elif name is not None and first and keyword.startswith(("x", "m")):
            models = [word for word in words[1:] if "=" not in word and TRANSISTOR.fullmatch(word)]
            if not models:
                continue
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            # An extractor puts a diffusion shared by two devices on one of them alone.
            try:
                bare = (any(key not in values for key in JUNCTIONS)
                        or float(values["ad"]) + float(values["as"]) <= 0)
            except ValueError:
                raise BenchError(f"unreadable junction area in {name}: {line.strip()[:80]}") from None
            if bare:
                found.setdefault(name, words[0])
    return found


def check_junctions(path):
    text = Path(path).read_text(errors="replace")
    if ".subckt" not in text.lower():
        raise BenchError(f"{path} holds no subcircuit")
    bare = bare_transistors(text)
    if bare:
        cells = ", ".join(f"{name} ({device})" for name, device in sorted(bare.items())[:5])
        raise BenchError(f"{len(bare)} simulated subcircuits have transistors without junction areas, "
                         f"such as {cells}; a kit cell must be listed in signoff/isetta.toml with "
                         f"parasitics and in this bench's cells")


def common_lines(env):
    if not PACKAGE.exists():
        raise BenchError(f"{PACKAGE} is missing")
    text, meter_lines, _ = circuit()
    return (
        f".include {env['header']}\n.include {env['netlist']}\n" + text
        # The current is read at the macro's pin, behind the package and its decap, because the
        # board current of a power-down window settles only as the decap's charge does.
        + f"vsup board 0 {{vdd}}\n.include {PACKAGE}\nxpackage board vdd_pin package\n"
        + "vpin vdd vdd_pin 0\n"
        + meter_lines
        + "vinp inp_drv 0 {vp_pin}\nvinn inn_drv 0 {vn_pin}\n"
        + "rinp inp_drv inp 500\nrinn inn_drv inn 500\n"
        + f"ven en_drv 0 PWL(0 0 {EN_RISE * 1e9:g}n 0 {EN_RISE * 1e9 + 0.1:g}n {{vdd*en_on}})\n"
        + "ren en_drv en 50\n"
        + "vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)\nrclk clk_drv clk 50\n"
        + f"xfdc gclk code0 code1 code2 code3 en_fdc {' '.join(SAMPLED)} valid 0 vdd_logic isetta_fdc\n"
        # Each output drives an inverter of the chip's own supply and 5 fF of wire.
        + "vload load 0 {vdd}\n"
        + "".join(f"xload{name} {name} 0 0 load load {name}_n sky130_fd_sc_hd__inv_1\nc{name} {name} 0 5f\n"
                  for name in OUTPUTS)
    )


# POWER-DOWN DECK
# Both pin orders, each from its own operating point, because the floating ring nodes would take
# milliseconds to relax from a transient start. The step may be 2 ns: only the clock edges move.
# The operating point starts from the state that en falling leaves: the synchroniser and the hold
# latch cleared, so that the clock gate stays shut, every sampler holding the restorers' high
# level, and the bank select at one of its two states. Left free, the select's latch settled
# half-way and flipped in the first nanoseconds, which clocked a bank and left its flops' inner
# nodes relaxing for microseconds. Left to itself it chose the synchroniser set, which let two clock pulses through to the
# logic and pumped floating inner nodes of its cells to 3.2 V and -0.35 V, and it left a sampler
# half-way at 1.15 V; those nodes then relaxed for microseconds (failure notes).
CLEARED = ["xtop.xfront.xctrl.sync1", "xtop.xfront.xctrl.sync2", "xtop.xfront.xctrl.hold",
           "xtop.xsample.sel"]
SAMPLED = [f"{bank}{ring}{k}" for bank in "qo" for ring in "ab" for k in range(1, 8)]
RAISED = ["xtop.xsample.sel_n"] + SAMPLED


def powerdown_nodeset(vdd):
    levels = [f"v({node})=0" for node in CLEARED] + [f"v({node})={vdd:g}" for node in RAISED]
    return ".nodeset " + " ".join(levels) + "\n"


def powerdown_deck(env):
    stop = PD_WINDOWS[-1][1]
    lines = []
    for order, (vp, vn) in zip("ab", [(PIN_HIGH, PIN_LOW), (PIN_LOW, PIN_HIGH)]):
        lines += [f"alterparam vp_pin={vp}", f"alterparam vn_pin={vn}", "reset",
                  f"tran 1n {stop * 1e9:g}n 0 2n"]
        for index, (start, end) in enumerate(PD_WINDOWS, 1):
            window = f"from={start * 1e9:g}n to={end * 1e9:g}n"
            lines += [f"meas tran idd_{order}{index} avg i(vpin) {window}",
                      f"meas tran inp_{order}{index} avg i(vinp) {window}",
                      f"meas tran inn_{order}{index} avg i(vinn) {window}",
                      f"echo pd_{order}{index} $&idd_{order}{index} $&inp_{order}{index} $&inn_{order}{index}"]
    return (
        "isetta supply: power-down supply and pin currents, logic as its routed cells\n"
        f".param vp_pin={PIN_HIGH} vn_pin={PIN_LOW} en_on=0\n"
        + common_lines(env)
        # Under KLU the operating point's transient fallback stalled at ss, -40 C for over half
        # an hour; Sparse 1.3 reaches it in about two minutes.
        + ".option sparse\n"
        + powerdown_nodeset(float(env["vdd"]))
        + ".save i(vpin) i(vinp) i(vinn)\n"
        + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    )


# ACTIVE DECK
# The run stops once valid rises, sets its window from that time and runs on to the window's end.

def active_deck(env, meters):
    half = float(env["vdd"]) / 2
    window = ACTIVE_PERIODS * PERIOD
    currents = ["vpin"] + meters
    lines = [
        f"stop when v(valid) > {half:g}",
        f"tran 1n {ACTIVE_CEILING * 1e9:g}n 0 0.5n",
        f"meas tran t_valid when v(valid)={half:g} rise=1",
        f"let t_open = t_valid + {AFTER_VALID * 1e9:g}n",
        f"let t_last = t_open + {(PERIOD + window) * 1e9 + 1:g}n",
        "echo valid_at $&t_valid",
        "delete all",
        "stop when time > $&t_last",
        "resume",
        f"meas tran t_start when v(clk)={half:g} rise=1 td=$&t_open",
        f"let t_end = t_start + {window * 1e9:g}n",
        "echo window $&t_start $&t_end",
    ]
    for meter in currents:
        lines.append(f"meas tran avg_{meter} avg i({meter}) from=$&t_start to=$&t_end")
    lines.append("echo active " + " ".join(f"$&avg_{meter}" for meter in currents))
    return (
        "isetta supply: active supply current at mid-scale, logic as its routed cells\n"
        f".param vp_pin={MID} vn_pin={MID} en_on=1\n"
        + common_lines(env)
        + ".save " + " ".join(f"i({meter})" for meter in currents) + " v(valid) v(clk)\n"
        + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    )


# RUNS

def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = log.read_text(errors="replace") if log.exists() else ""
    # A failed measure ends its line with "failed!"; a failed gmin step that source stepping
    # recovers is only a warning.
    errors = [line for line in output.splitlines()
              if "error" in line.lower() or line.rstrip().endswith("failed!")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name}: {errors[:3] or result.returncode}")
    return output, cpu


def echoed(output, key, count):
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1 or len(found[0]) != count:
        raise BenchError(f"expected one line '{key}' with {count} values, found {found}")
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        raise BenchError(f"line '{key}' is not numeric: {found[0]}") from None


def larger_pin(inp, inn):
    return max(abs(inp), abs(inn))


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "corner": "SIGNOFF_CORNER"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: the bench runs under signoff")
        env[key] = os.environ[name]
    return env


def main():
    env = environment()
    check_junctions(env["netlist"])
    folder = Path(env["dir"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    typical = env["corner"] in ACTIVE_CORNERS

    # power-down
    output, cpu_pd = run_ngspice(folder, "powerdown", powerdown_deck(env))
    supply, pins = {}, {}
    for order in "ab":
        for index in (1, 2):
            idd, inp, inn = echoed(output, f"pd_{order}{index}", 3)
            supply[order, index] = -idd
            pins[order, index] = larger_pin(inp, inn)
    # The supply figure is the worse pin order. The pin figure is the larger pin of either order.
    idd_pd = {index: max(supply["a", index], supply["b", index]) for index in (1, 2)}
    iin_pd = {index: max(pins["a", index], pins["b", index]) for index in (1, 2)}
    print(f"power-down runs: {cpu_pd:.0f} s of CPU")
    print("power-down window   supply nA   pin nA")
    for index, (start, end) in enumerate(PD_WINDOWS, 1):
        print(f"{start * 1e9:5.0f} to {end * 1e9:3.0f} ns   {idd_pd[index] * 1e9:9.3f}   {iin_pd[index] * 1e9:6.3f}")

    # active
    figures = {}
    if typical:
        _, _, meters = circuit()
        output, cpu_on = run_ngspice(folder, "active", active_deck(env, meters))
        valid_at = echoed(output, "valid_at", 1)[0]
        start, end = echoed(output, "window", 2)
        values = echoed(output, "active", 1 + len(meters))
        whole = -values[0]
        current = dict(zip(meters, values[1:]))
        print(f"active run: {cpu_on:.0f} s of CPU")
        print(f"valid rises {(valid_at - EN_RISE) * 1e9:.1f} ns after en; window {start * 1e9:.2f} to "
              f"{end * 1e9:.2f} ns ({ACTIVE_PERIODS} clock periods)")
        print()
        print(f"{'block':<72} {'uA':>7}")
        total = 0.0
        for label, plus, minus in TABLE:
            value = sum(current[meter] for meter in plus) - sum(current[meter] for meter in minus)
            total += value
            print(f"{label:<72} {value * 1e6:7.2f}")
        print(f"{'sum of the blocks':<72} {total * 1e6:7.2f}")
        print(f"{'whole, at the vdd pin':<72} {whole * 1e6:7.2f}")
        print(f"{'difference':<72} {(total - whole) * 1e6:7.3f}")
        print()
        figures["idd_active_ua"] = whole * 1e6
        figures["idd_pd_na"] = idd_pd[2] * 1e9
        figures["idd_pd_early_na"] = idd_pd[1] * 1e9
    else:
        print(f"active current: not simulated at {env['corner']}, its row is held at typical only")
        print(f"power-down supply current: {idd_pd[2] * 1e9:.3f} nA, no row at this corner")
    figures["iin_pd_na"] = iin_pd[2] * 1e9
    figures["iin_pd_early_na"] = iin_pd[1] * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as err:
        print(f"supply_bench: {err}", file=sys.stderr)
        sys.exit(1)
