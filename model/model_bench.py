#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import counts  # noqa: E402
import periods  # noqa: E402
import spectrum  # noqa: E402

MODEL_BINARY = ROOT / "build/model/isetta_model"
XSPICE_VIEW = ROOT / "build/fdc/isetta_fdc_xspice.spice"
PACKAGE = ROOT / "benches/package.spice"

FS = 100e6
BAND = 500e3
COMMON = 0.6
FULL_SCALE = 0.3
PHASES = 7
BOLTZMANN = 1.380649e-23

# SWEEP
# Seven input steps over full scale, each settled for 60 ns and fitted over the next 300 ns,
# which holds two whole periods of the slowest ring at ss and -40 C.
SWEEP_VID = [round(0.1 * k, 9) for k in range(-3, 4)]
EN_RISE = 20e-9
LEAD = 400e-9
SETTLE = 60e-9
WINDOW = 300e-9
CLOCK_CYCLES = 12        # the clock gate opens, then the clock stops high
MIN_PERIODS = 2
HYSTERESIS = 0.2         # of vdd
# The whole circuit on a sine carries a cubic term at -69 dB of the fd swing at typical that a
# second-order fit leaves out, so the fit starts at the third order.
MIN_ORDER = 3
MAX_ORDER = 4            # leaves two degrees of freedom over seven points
# The fit stops at the lowest order whose largest residual is under this share of the span.
# Fits over the two halves of a settled window differ by up to 0.03% of span from edge timing
# alone, so a closer fit would follow that noise.
FIT_TOLERANCE_PCT = 0.03

# AGREEMENT RUN
AGREE_VID = 0.8 * FULL_SCALE
AGREE_CYCLES = 300
AGREE_STOP = 3.75e-6     # valid rises 643 ns after en at every corner, then 300 words

# MODEL RUNS
SINE_SAMPLES = 16384
SINE_BIN = 27            # 165 kHz, so that the third harmonic stays in band
SINE_LEVEL_DBFS = -1.0
DC_WORDS = 4096


class BenchError(RuntimeError):
    pass


# NETLISTS

def subckt(path, name):
    """Text of one subcircuit of an ip/ file, without the file's includes."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0] == ".ends":
                return "\n".join(lines) + "\n"
    raise BenchError(f"no subcircuit {name} in {path}")


def circuit_text(*names):
    sources = {"isetta_front": "ip/isetta_front.spice", "isetta_top": "ip/isetta_top.spice",
               "isetta_stage": "ip/isetta_ring.spice", "isetta_rnet": "ip/isetta_rnet.spice",
               "isetta_leg": "ip/isetta_rnet.spice"}
    return "".join(subckt(ROOT / sources[name], name) for name in names)


def supply_lines():
    """The bench supply, through the estimated package and grid of the other whole-circuit benches."""
    if not PACKAGE.exists():
        raise BenchError(f"{PACKAGE} is missing")
    return f"vsup board 0 {{vdd}}\n.include {PACKAGE}\nxpackage board vdd package\n"


def pwl(name, node, points):
    pairs = " ".join(f"{time * 1e9:.6g}n {level}" for time, level in points)
    return f"{name} {node} 0 PWL({pairs})\n"


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "error" in output.lower().replace("reltol", ""):
        bad = [line for line in output.splitlines() if "error" in line.lower()]
        raise BenchError(f"ngspice failed on {deck_name}: {bad[:3] or result.returncode}")
    return output


def printed(output, name):
    """Value of a nutmeg 'print' or 'echo' line 'name = value'."""
    found = [line.split("=", 1)[1] for line in output.splitlines()
             if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines give {name}, one expected")
    try:
        return float(found[0].split()[0])
    except (ValueError, IndexError):
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None


# V-F SWEEP

@dataclass
class Step:
    vid: float
    window_start: float
    stop: float


def sweep_steps():
    steps, start = [], LEAD
    for vid in SWEEP_VID:
        steps.append(Step(vid, start + SETTLE, start + SETTLE + WINDOW))
        start += SETTLE + WINDOW
    return steps


def sweep_deck(env):
    steps = sweep_steps()
    stop = steps[-1].stop
    inp = [(0.0, COMMON + SWEEP_VID[0] / 2)]
    inn = [(0.0, COMMON - SWEEP_VID[0] / 2)]
    for step in steps[1:]:
        edge = step.window_start - SETTLE
        inp += [(edge, inp[-1][1]), (edge + 1e-9, COMMON + step.vid / 2)]
        inn += [(edge, inn[-1][1]), (edge + 1e-9, COMMON - step.vid / 2)]
    inp.append((stop, inp[-1][1]))
    inn.append((stop, inn[-1][1]))
    clock = [(0.0, 0)]
    for cycle in range(CLOCK_CYCLES + 1):
        begin = 2e-9 + cycle * 10e-9
        clock += [(begin, 0), (begin + 0.1e-9, "{vdd}")]
        if cycle < CLOCK_CYCLES:
            clock += [(begin + 5e-9, "{vdd}"), (begin + 5.1e-9, 0)]
    clock.append((stop, "{vdd}"))

    saved = ["v(inp)", "v(inn)", "v(inp_drv)", "v(inn_drv)"]
    saved += [f"v(xtop.p{ring}{k})" for ring in "ab" for k in range(1, PHASES + 1)]
    saved += [f"v(r{ring}{k})" for ring in "ab" for k in range(1, PHASES + 1)]
    # the D pins of both sampler banks, 1.68 fF each in the kit's typical Liberty
    loads = "".join(f"cd{ring}{k} r{ring}{k} 0 3.36f\n" for ring in "ab" for k in range(1, PHASES + 1))
    return (
        "isetta model: V-F sweep of the front end for the model's rings\n"
        f".include {env['header']}\n.include {env['netlist']}\n"
        + circuit_text("isetta_front") + supply_lines()
        + "rinp inp_drv inp 500\nrinn inn_drv inn 500\nren en_drv en 50\nrclk clk_drv clk 50\n"
        + pwl("vinp", "inp_drv", inp) + pwl("vinn", "inn_drv", inn)
        + pwl("ven", "en_drv", [(0, 0), (EN_RISE, 0), (EN_RISE + 0.1e-9, "{vdd}"), (stop, "{vdd}")])
        + pwl("vclk", "clk_drv", clock)
        + "xtop inp inn clk en ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk en_fdc vdd 0 isetta_front\n"
        + loads + "cgclkpins gclk 0 17f\ncenfdc en_fdc 0 40f\n"
        + ".save " + " ".join(saved) + "\n"
        + f".tran 0.1n {stop * 1e9:.6g}n 0 0.25n\n"
        + ".control\nrun\nwrite sweep.raw " + " ".join(saved) + "\n.endc\n.end\n"
    )


@dataclass
class RingSweep:
    vsource: np.ndarray = field(default_factory=lambda: np.zeros(0))
    vpin: np.ndarray = field(default_factory=lambda: np.zeros(0))
    freq: np.ndarray = field(default_factory=lambda: np.zeros(0))
    edges: list = field(default_factory=list)   # per step: (rise, fall) fractions of each phase
    slew_rise: float = 0.0                      # raw node at the trip point, mid-scale, V/s
    slew_fall: float = 0.0


def circular_mean(fractions):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(fractions))))
    return float(angle / (2 * np.pi) % 1.0)


def edge_fractions(reference, times, freq):
    """Where in the period, after the reference phase's rising edge, the given edges fall."""
    reference = np.asarray(reference)
    fractions = []
    for time in times:
        before = reference[reference <= time]
        if len(before):
            fractions.append((time - before[-1]) * freq)
    if len(fractions) < 2:
        raise BenchError("fewer than two edges to place in the period")
    return circular_mean(np.asarray(fractions) % 1.0)


def slew_at(time, wave, level, start, stop, rising):
    chosen = (time >= start) & (time <= stop)
    t, v = time[chosen], wave[chosen]
    if rising:
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if len(hits) < 2:
        raise BenchError("fewer than two crossings of the trip point")
    return float(np.mean(np.abs((v[hits + 1] - v[hits]) / (t[hits + 1] - t[hits]))))


def read_sweep(folder, vdd, trip):
    plot = periods.read_raw(folder / "sweep.raw")
    time = plot.time
    steps = sweep_steps()
    if time[-1] < steps[-1].stop * (1 - 1e-9):
        raise BenchError("the sweep ended early")
    rings = {}
    for ring, pin, drive in (("a", "v(inn)", "v(inn_drv)"), ("b", "v(inp)", "v(inp_drv)")):
        edges = [periods.edges(time, plot.vector(f"v(r{ring}{k})"), vdd / 2, HYSTERESIS * vdd)
                 for k in range(1, PHASES + 1)]
        result = RingSweep()
        vsource, vpin, freq = [], [], []
        for step in steps:
            chosen = (time >= step.window_start) & (time <= step.stop)
            try:
                fitted = [periods.fit_frequency(rises, step.window_start, step.stop, MIN_PERIODS)
                          for rises, _ in edges]
            except periods.MeasureError as err:
                raise BenchError(f"ring {ring} at {step.vid:+.3f} V: {err}") from None
            f = float(np.mean(fitted))
            reference = periods.inside(edges[0][0], step.window_start - 1 / f, step.stop)
            row = []
            for rises, falls in edges:
                row.append((edge_fractions(reference, periods.inside(rises, step.window_start, step.stop), f),
                            edge_fractions(reference, periods.inside(falls, step.window_start, step.stop), f)))
            vsource.append(float(np.mean(plot.vector(drive)[chosen])))
            vpin.append(float(np.mean(plot.vector(pin)[chosen])))
            freq.append(f)
            result.edges.append(row)
            if abs(step.vid) < 1e-9:
                raw = plot.vector(f"v(xtop.p{ring}1)")
                result.slew_rise = slew_at(time, raw, trip, step.window_start, step.stop, True)
                result.slew_fall = slew_at(time, raw, trip, step.window_start, step.stop, False)
        result.vsource, result.vpin, result.freq = map(np.array, (vsource, vpin, freq))
        rings[ring] = result
    return rings


def fit_tuning(vpin, freq, span):
    """Polynomial in vpin - COMMON of the lowest order that fits within the tolerance."""
    x = vpin - COMMON
    best = None
    for order in range(MIN_ORDER, MAX_ORDER + 1):
        coeff = np.polyfit(x, freq, order)
        residual = float(np.max(np.abs(np.polyval(coeff, x) - freq)) / abs(span) * 100)
        if best is None or residual < best[2]:
            best = (order, coeff, residual)
        if residual < FIT_TOLERANCE_PCT:
            return order, coeff, residual
    return best


def fit_network(vsource, vpin):
    slope, intercept = np.polyfit(vsource, vpin, 1)
    if not 0.5 < slope < 1.0:
        raise BenchError(f"pin follows its source with a slope of {slope:.4f}")
    return 500.0 * slope / (1 - slope), intercept / (1 - slope)


# NOISE OF ONE STAGE

def noise_deck(env):
    return (
        "isetta model: noise of one ring stage held at its trip point, with its resistor network\n"
        f".include {env['header']}\n.include {env['netlist']}\n"
        # ngspice has no noise analysis under KLU, which the configuration sets for every run
        ".option sparse\n"
        + circuit_text("isetta_stage", "isetta_rnet", "isetta_leg")
        + ".param vm=0.9\n"
        "vsup vdd 0 {vdd}\n"
        "xhead vdd vddr pin 0 0 isetta_header\n"
        "vdrv drv 0 0.6\n"
        "* stage under test: input and output held at the trip point, output current sensed\n"
        "rsrc drv pin 500\n"
        "xnet pin s1 s2 s3 s4 s5 s6 s7 vdd 0 isetta_rnet\n"
        "vin in 0 {vm}\n"
        "xstage in out vddr s1 vdd 0 isetta_stage\n"
        "vhold out hold 0\nvmid hold 0 {vm}\n"
        "hsense sense 0 vhold 1\n"
        "* trip point and node capacitance: a self-biased copy loaded by the next stage and a restorer\n"
        "rsrc2 drv pin2 500\n"
        "xnet2 pin2 t1 t2 t3 t4 t5 t6 t7 vdd 0 isetta_rnet\n"
        "xself self self vddr t1 vdd 0 isetta_stage\n"
        "xnext self next vddr t2 vdd 0 isetta_stage\n"
        "xrestore self restored 0 vdd 0 isetta_restore\n"
        "iinject 0 self dc 0 ac 1\n"
        "* reference for the noise analyses, which need an input with an AC value\n"
        "vref ref 0 dc 0 ac 1\nrref ref 0 1k\n"
        "* one resistor leg alone, for the noise of the res_high_po units\n"
        "vleg legin 0 0.6\nxleg legin legs legret 0 isetta_leg\nvret legret 0 0\n"
        ".control\n"
        "op\n"
        "let trip = v(self)\n"
        "let leg_ohm = -0.6/i(vleg)\n"
        "echo trip_v = $&trip\n"
        "echo leg_ohm = $&leg_ohm\n"
        "alterparam vm = $&trip\n"
        "reset\n"
        "ac lin 1 10g 10g\n"
        "let cnode = imag(1/v(self))/(2*pi*10e9)\n"
        "echo node_f = $&cnode\n"
        "noise v(sense) vref dec 10 100 1g\n"
        "setplot noise1\n"
        "wrdata stage_noise.txt onoise_spectrum\n"
        "noise v(legs) vref lin 1 10meg 10meg\n"
        "setplot noise3\n"
        "let legnoise = onoise_spectrum\n"
        "echo leg_noise = $&legnoise\n"
        "quit\n.endc\n.end\n"
    )


@dataclass
class StageNoise:
    trip: float
    node_f: float
    white: float        # current noise, A^2/Hz, one-sided
    corner: float       # Hz where the flicker part equals the white part
    leg_ratio: float    # a leg's voltage noise over 4kTR of its resistance seen at the source node


def read_noise(folder, output, temp_c):
    trip = printed(output, "trip_v")
    node_f = printed(output, "node_f")
    leg_ohm = printed(output, "leg_ohm")
    leg_noise = printed(output, "leg_noise")
    data = np.loadtxt(folder / "stage_noise.txt")
    if data.ndim != 2 or data.shape[0] < 50:
        raise BenchError("stage_noise.txt holds no spectrum")
    freq, density = data[:, 0], data[:, 1] ** 2
    white_band = (freq >= 10e6) & (freq <= 100e6)
    white = float(np.median(density[white_band]))
    low = (freq >= 1e3) & (freq <= 1e5)
    corner = float(np.median(freq[low] * (density[low] - white) / white))
    if not (white > 0 and node_f > 0 and corner >= 0):
        raise BenchError(f"noise figures out of range: white {white:g}, node {node_f:g}, corner {corner:g}")
    # R_i and 7 R_i in series between the pin and the return; the source node sees them in parallel
    parallel = leg_ohm * 7 / 64
    kelvin = temp_c + 273.15
    ratio = leg_noise ** 2 / (4 * BOLTZMANN * kelvin * parallel)
    return StageNoise(trip, node_f, white, corner, ratio)


def jitter(noise, ring, freq):
    """Period jitter and white frequency noise of a ring, from the stage's noise at its trip point.

    Each of the 14 crossings of a period integrates the stage's current noise on the node
    capacitance over one stage delay, T/14, and turns the voltage into time through the slew
    there: sigma_t^2 = (S_i / 2) t_d / (C slew)^2. The crossings are taken as independent.
    """
    delay = 1 / (2 * PHASES * freq)
    per_rise = noise.white / 2 * delay / (noise.node_f * ring.slew_rise) ** 2
    per_fall = noise.white / 2 * delay / (noise.node_f * ring.slew_fall) ** 2
    period_jitter = math.sqrt(PHASES * (per_rise + per_fall))
    return period_jitter, 2 * freq ** 3 * period_jitter ** 2


# WHOLE-CIRCUIT RUN

def agreement_deck(env):
    vinp, vinn = COMMON + AGREE_VID / 2, COMMON - AGREE_VID / 2
    saved = ["v(en)", "v(gclk)", "v(valid)"] + counts.BANK_CLOCKS + [f"v(code{bit})" for bit in range(4)]
    saved += [f"v(xtop.r{ring}{k})" for ring in "ab" for k in range(1, PHASES + 1)]
    return (
        "isetta model: whole circuit at +0.8 of full scale for the model's agreement\n"
        f".include {env['header']}\n.include {env['netlist']}\n"
        + circuit_text("isetta_front", "isetta_top") + f".include {XSPICE_VIEW}\n"
        + supply_lines()
        + f"vinp inp_drv 0 {vinp}\nvinn inn_drv 0 {vinn}\n"
        "rinp inp_drv inp 500\nrinn inn_drv inn 500\n"
        "ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd})\nren en_drv en 50\n"
        "vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)\nrclk clk_drv clk 50\n"
        "xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 gclk en_fdc vdd 0 isetta_top\n"
        "xfdc gclk en_fdc qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 code0 code1 code2 code3 valid vdd 0 isetta_fdc_xspice\n"
        + "".join(f"ccode{bit} code{bit} 0 5f\n" for bit in range(4)) + "cvalid valid 0 5f\n"
        + ".save " + " ".join(saved) + "\n"
        # the samplers' latches need steps of 0.2 ns, as in the wake bench
        + f".tran 0.1n {AGREE_STOP * 1e9:.6g}n 0 0.2n\n"
        # device bypass from 1 ns, once the operating point is found, as in the wake bench
        + ".control\nset xtrtol=7\nstop when time > 1n\nrun\noption bypass=1\ndelete all\nresume\n"
        + "write agreement.raw " + " ".join(saved) + "\n.endc\n.end\n"
    )


def transistor_mean(folder, vdd):
    run = counts.read_run(folder / "agreement.raw", vdd)
    enable = run.enable_rise()
    first = run.valid_edge(enable) - 1 - counts.LATENCY
    last = first + AGREE_CYCLES
    if last > len(run.words.times) - 1 - counts.LATENCY:
        raise BenchError(f"fewer than {AGREE_CYCLES} words after valid in the transistor run")
    tally = run.tally(first, last)
    return tally.mean_code, tally.error_pct


# MODEL

def write_parameters(path, rings, fits, networks, noise_psd, corner):
    lines = ["# ring parameters fitted from this run's transistor sweep"]
    for index, ring in enumerate("ab"):
        sweep = rings[ring]
        order, coeff, _ = fits[ring]
        rin, vopen = networks[ring]
        lines.append(f"network {ring} {rin:.9g} {vopen:.9g}")
        lines.append(f"center {ring} {COMMON}")
        ascending = coeff[::-1]
        lines.append(f"poly {ring} {order + 1} " + " ".join(f"{c:.12g}" for c in ascending))
        order_pins = np.argsort(sweep.vpin)
        for step in order_pins:
            pairs = " ".join(f"{rise:.6f} {fall:.6f}" for rise, fall in sweep.edges[step])
            lines.append(f"edges {ring} {sweep.vpin[step]:.9g} {pairs}")
        lines.append(f"noise {ring} {noise_psd[ring]:.6g} {corner:.6g}")
        lines.append(f"noise_seed {ring} {101 + index}")
    path.write_text("\n".join(lines) + "\n")


def without_noise(path, out):
    kept = [line if not line.startswith("noise ") else " ".join(line.split()[:2] + ["0", "0"])
            for line in path.read_text().splitlines()]
    out.write_text("\n".join(kept) + "\n")


def run_model(folder, parameters, out, *arguments):
    if not MODEL_BINARY.exists():
        raise BenchError(f"{MODEL_BINARY} is missing: run make build")
    log = folder / (out.stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run([str(MODEL_BINARY), f"+model_params={parameters}", f"+out={out}",
                                 *arguments], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model failed, see {log}")
    return spectrum.read_record(out)


# MAIN

def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: the bench runs under signoff")
        env[key] = os.environ[name]
    return env


@dataclass
class Fitted:
    noise: StageNoise
    rings: dict
    span: float
    code_range: float
    fits: dict
    networks: dict
    centre: dict
    jitters: dict
    noise_psd: dict
    parameters: Path
    quiet: Path


def fit_model(env, folder, reuse=False):
    """The model's ring parameters at this corner, from the stage noise and the front end's sweep,
    simulated here or, with reuse, read from the folder's earlier runs."""
    vdd, temp = float(env["vdd"]), float(env["temp"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # stage noise first: the sweep reads its slews at the stage's trip point
    if reuse:
        output = (folder / "noise.log").read_text(errors="replace")
    else:
        output = run_ngspice(folder, "noise.sp", noise_deck(env))
    noise = read_noise(folder, output, temp)

    if not reuse:
        run_ngspice(folder, "sweep.sp", sweep_deck(env))
    rings = read_sweep(folder, vdd, noise.trip)
    fd = rings["a"].freq - rings["b"].freq
    vid = np.array(SWEEP_VID)
    span = float(fd[np.argmax(vid)] - fd[np.argmin(vid)])
    if span <= 0:
        raise BenchError(f"span {span / 1e6:+.4f} MHz is not positive")
    code_range = 2 * PHASES * span / FS

    fits = {ring: fit_tuning(rings[ring].vpin, rings[ring].freq, span) for ring in "ab"}
    networks = {ring: fit_network(rings[ring].vsource, rings[ring].vpin) for ring in "ab"}
    centre = {ring: float(rings[ring].freq[np.argmin(np.abs(vid))]) for ring in "ab"}
    jitters = {ring: jitter(noise, rings[ring], centre[ring]) for ring in "ab"}
    noise_psd = {ring: jitters[ring][1] for ring in "ab"}

    parameters = folder / "model.params"
    write_parameters(parameters, rings, fits, networks, noise_psd, noise.corner)
    quiet = folder / "model_quiet.params"
    without_noise(parameters, quiet)
    return Fitted(noise, rings, span, code_range, fits, networks, centre, jitters, noise_psd,
                  parameters, quiet)


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    fitted = fit_model(env, folder)
    noise, span, code_range = fitted.noise, fitted.span, fitted.code_range
    fits, networks, centre = fitted.fits, fitted.networks, fitted.centre
    jitters, noise_psd = fitted.jitters, fitted.noise_psd
    parameters, quiet = fitted.parameters, fitted.quiet

    # model records
    sine_args = ["+mode=sine", f"+samples={SINE_SAMPLES}", f"+bin={SINE_BIN}",
                 f"+level_dbfs={SINE_LEVEL_DBFS}"]
    sine = run_model(folder, parameters, folder / "sine.txt", *sine_args)
    sine_quiet = run_model(folder, quiet, folder / "sine_quiet.txt", *sine_args)
    dc = run_model(folder, parameters, folder / "dc.txt", "+mode=dc", f"+samples={DC_WORDS}",
                   f"+vid={AGREE_VID}")
    noisy = spectrum.analyse(sine.codes, SINE_BIN, BAND, FS, SINE_LEVEL_DBFS)
    clean = spectrum.analyse(sine_quiet.codes, SINE_BIN, BAND, FS, SINE_LEVEL_DBFS)
    np.savetxt(folder / "spectrum_codes.txt", sine.codes, fmt="%d")

    # transistors
    run_ngspice(folder, "agreement.sp", agreement_deck(env))
    tran_mean, count_error = transistor_mean(folder, vdd)
    model_mean = float(np.mean(dc.codes))
    agreement = abs(model_mean - tran_mean) / code_range * 100

    # in-band fd noise of both rings, white and flicker from the lowest resolved frequency
    lowest = FS / SINE_SAMPLES
    fd_noise = math.sqrt(sum(psd * (BAND + noise.corner * math.log(BAND / lowest))
                             for psd in noise_psd.values()))

    print("ring  order  residual %span  rin ohm   vopen V   f0 MHz   period jitter ps")
    for ring in "ab":
        order, _, residual = fits[ring]
        print(f"{ring:>4}  {order:>5}  {residual:>14.5f}  {networks[ring][0]:>7.0f}  "
              f"{networks[ring][1]:>8.4f}  {centre[ring] / 1e6:>7.3f}  {jitters[ring][0] * 1e12:>9.3f}")
    print(f"trip point {noise.trip:.4f} V, node {noise.node_f * 1e15:.1f} fF, "
          f"white current noise {noise.white:.4g} A^2/Hz, flicker corner {noise.corner:.4g} Hz")
    print()
    figures = {
        "sndr_db": noisy.sndr_db,
        "sfdr_db": noisy.sfdr_db,
        "agreement_pct": agreement,
        "sndr_nojitter_db": clean.sndr_db,
        "noise_floor_dbfs": noisy.noise_floor_dbfs,
        "model_mean_code": model_mean,
        "transistor_mean_code": tran_mean,
        "transistor_count_error_pct": count_error,
        "sweep_span_mhz": span / 1e6,
        "poly_order_a": fits["a"][0],
        "poly_order_b": fits["b"][0],
        "fit_residual_pct": max(fits[ring][2] for ring in "ab"),
        "period_jitter_ps": max(jitters[ring][0] for ring in "ab") * 1e12,
        "flicker_corner_khz": noise.corner / 1e3,
        "fd_noise_khz": fd_noise / 1e3,
        "leg_noise_ratio": noise.leg_ratio,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, periods.MeasureError, spectrum.SpectrumError, OSError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        sys.exit(1)
