"""The logic's XSPICE gate view against its co-simulated RTL, both in one ngspice run.

The mixed benches run the XSPICE view, which steps back with the analog solver; the RTL runs in
Icarus. Both get the same clock, en and random phase samples, and their codes and valid must
agree at every clock.
"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
XSPICE_VIEW = ROOT / "build/fdc/isetta_fdc_xspice.spice"
COSIM_VIEW = ROOT / "benches/isetta_fdc_cosim.spice"
COSIM_BINARY = ROOT / "build/cosim/isetta_fdc.vvp"

PERIOD = 10e-9
FIRST_EDGE = 2e-9
CYCLES = 220
SEED = 7
VDD = 1.8
EN_STEPS = [(30e-9, 1), (1050e-9, 0), (1113e-9, 1)]   # asynchronous to the clock
EDGE = 100e-12
OUTPUTS = ["code0", "code1", "code2", "code3", "valid"]


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def _level_steps(changes, start):
    """PWL points of a level that starts at `start` and changes at the given (time, bit) pairs."""
    points, level = [(0, start * VDD)], start
    for time, bit in changes:
        if bit != level:
            points += [(time, level * VDD), (time + EDGE, bit * VDD)]
            level = bit
    return points


def _deck(folder):
    rng = random.Random(SEED)
    pins = [f"{bank}{ring}{k}" for bank in "qo" for ring in "ab" for k in range(1, 8)]
    sources = []
    for pin in pins:
        # A new sample settles mid-cycle, well away from the clock's rising edge.
        changes = [(FIRST_EDGE + k * PERIOD + 5e-9, rng.randint(0, 1)) for k in range(CYCLES)]
        sources.append(f"v{pin} {pin} 0 {_pwl(_level_steps(changes, 0))}")
    sources.append(f"ven en 0 {_pwl(_level_steps(EN_STEPS, 0))}")
    sources.append(f"vclk clk 0 PULSE(0 {VDD} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})")

    # ngspice resolves the binary from the run folder; some absolute paths failed to open.
    shutil.copy(COSIM_BINARY, folder / "isetta_fdc.vvp")
    cosim = COSIM_VIEW.read_text().replace("$ROOT/build/cosim/isetta_fdc.vvp", "./isetta_fdc.vvp")
    ports = " ".join(["clk", "en"] + pins)
    stop = FIRST_EDGE + CYCLES * PERIOD
    loads = "\n".join(f"c{view}{out} {view}_{out} 0 5f" for view in ("x", "c") for out in OUTPUTS)
    return f"""fdc views
.param vdd={VDD}
vsup vdd 0 {VDD}
{chr(10).join(sources)}
xgate {ports} {' '.join('x_' + o for o in OUTPUTS)} vdd 0 isetta_fdc_xspice
xcosim {ports} {' '.join('c_' + o for o in OUTPUTS)} vdd 0 isetta_fdc_cosim
{loads}
{XSPICE_VIEW.read_text()}
{cosim}
.control
tran 0.1n {stop:.4g} 0 0.5n
linearize {' '.join(f'v({v}_{o})' for v in ('x', 'c') for o in OUTPUTS)}
wrdata {folder}/codes.txt {' '.join(f'v({v}_{o})' for v in ('x', 'c') for o in OUTPUTS)}
.endc
.end
"""


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    for path in (XSPICE_VIEW, COSIM_BINARY):
        if not path.exists():
            raise RuntimeError(f"{path.relative_to(ROOT)} is not built; run make build first")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("fdc_views")
    deck = folder / "views.sp"
    deck.write_text(_deck(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or not (folder / "codes.txt").exists():
        raise RuntimeError(f"ngspice failed on the views deck: {log[-800:]}")
    rows = [[float(x) for x in line.split()] for line in (folder / "codes.txt").read_text().splitlines()]
    return rows, log


def _level(value):
    if value > 0.8 * VDD:
        return 1
    if value < 0.2 * VDD:
        return 0
    return None


def _sample(rows, time):
    """Both views' output bits just before the clock edge at `time`."""
    row = min(rows, key=lambda r: abs(r[0] - time))
    values = row[1::2]
    half = len(OUTPUTS)
    return [_level(v) for v in values[:half]], [_level(v) for v in values[half:]]


def test_views_agree_at_every_clock(codes):
    rows, _ = codes
    compared = valid_words = 0
    misses = []
    for k in range(1, CYCLES):
        time = FIRST_EDGE + k * PERIOD - 0.5e-9
        gate, rtl = _sample(rows, time)
        if rtl[-1] == 1:
            valid_words += 1
            compared += 1
            if gate != rtl:
                misses.append((k, gate, rtl))
        elif rtl[-1] == 0 and gate[-1] != 0:
            misses.append((k, gate, rtl))
    assert not misses, f"the views differ at {len(misses)} clocks, first {misses[:3]}"
    # Both en pulses must give valid words: blanking is 60 clocks after each rise.
    assert valid_words > 80, f"only {valid_words} valid words were compared"


def test_gate_view_steps_back_without_error(codes):
    _, log = codes
    lines = [line for line in log.splitlines() if "Error" in line and "Icarus" not in line]
    assert not lines, f"ngspice reported {lines[:3]}"
