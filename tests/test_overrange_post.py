import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "overrange_post.py"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import counts  # noqa: E402
import overrange_plan  # noqa: E402
import test_counts as model  # noqa: E402

VDD = model.VDD
PLAN = overrange_plan.steps("positive")
LOW_PLAN = overrange_plan.steps("negative")
STOP = overrange_plan.stop_time()
ENABLE = overrange_plan.EN_RISE + overrange_plan.EN_EDGE / 2
CLOCK_START = 54.3e-9
SWITCH = 0.5e-9  # from a step's start to the rings' new frequency

# SYNTHETIC RINGS
# A ring runs at 38.5123 MHz with its pin at 0.6 V and 29.07 MHz/V faster as its pin falls, unless a
# limit holds it.


def pin_freq(level, limit=None):
    freq = 38.5123e6 + 29.07e6 * (0.6 - level)
    return freq if limit is None else min(freq, limit)


def step_freqs(step, limit=None):
    return {"A": pin_freq(step.inn, limit), "B": pin_freq(step.inp, limit)}


def drive_corners(plan=PLAN):
    corners = {}
    for name, pin in (("v(inp_drv)", "inp"), ("v(inn_drv)", "inn")):
        times, levels = [0.0], [getattr(plan[0], pin)]
        for step in plan[1:]:
            times += [step.start, step.start + overrange_plan.EDGE]
            levels += [levels[-1], getattr(step, pin)]
        corners[name] = (np.array(times + [STOP]), np.array(levels + [levels[-1]]))
    return corners


def bench_of(limit=None, plan=PLAN, **options):
    knots = {}
    for ring, delay in (("A", 40e-9), ("B", 45e-9)):
        freqs = [step_freqs(step, limit)[ring] for step in plan]
        profile = [(2 * freqs[0], "cycle", 3)]
        profile += [(freq, "time", after.start + SWITCH) for freq, after in zip(freqs, plan[1:])]
        profile.append((freqs[-1], None, None))
        knots[ring] = model.ring_knots(ENABLE + delay, profile, STOP)
    return model.Bench(STOP, ENABLE, CLOCK_START, knots, valid_edge=66,
                       drives=drive_corners(plan), **options)


def run_post(folder, args=None, side=None):
    command = [sys.executable, str(POST)]
    command += ["--dir", str(folder), "--vdd", str(VDD)] if args is None else args
    command += [] if side is None else ["--side", side]
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def run_bench(folder, bench, side=None):
    bench.write(folder / "overrange.raw")
    return run_post(folder, side=side)


def figures_of(stdout):
    pairs = re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    assert [name for name, _ in pairs] == ["fall_counts", "fmax_mhz"]
    return {name: float(value) for name, value in pairs}


def codes_of(stdout):
    return [float(line.split()[6]) for line in stdout.splitlines()
            if line.split()[:1] and line.split()[0].isdigit()]


def expected_codes(limit=None, plan=PLAN):
    return [14 * (freqs["A"] - freqs["B"]) / 100e6
            for freqs in (step_freqs(step, limit) for step in plan)]


# KNOWN ANSWERS

def test_plan():
    assert [(step.side, step.inp, step.inn) for step in PLAN] == [
        ("positive", 0.6, 0.45), ("positive", 0.6, 0.3), ("positive", 0.6, 0.15),
        ("positive", 0.6, 0.0)]
    assert [(step.side, step.inp, step.inn) for step in LOW_PLAN] == [
        ("negative", 0.45, 0.6), ("negative", 0.3, 0.6), ("negative", 0.15, 0.6),
        ("negative", 0.0, 0.6)]
    assert overrange_plan.stop_time("negative") == STOP
    for plan in (PLAN, LOW_PLAN):
        assert plan[0].from_valid
        for step in plan[1:]:
            assert (step.stop - step.window_start) / 10e-9 >= overrange_plan.MIN_CYCLES
    with pytest.raises(ValueError):
        overrange_plan.steps("nokit")


def test_stimulus_moves_one_pin_a_side():
    positive = overrange_plan.stimulus_text("positive")
    negative = overrange_plan.stimulus_text("negative")
    assert "Vinp inp_drv 0 PWL(0n 0.6\n" in positive and "Vinn inn_drv 0 PWL(0n 0.45\n" in positive
    assert "Vinp inp_drv 0 PWL(0n 0.45\n" in negative and "Vinn inn_drv 0 PWL(0n 0.6\n" in negative


def test_rising_codes_fall_by_their_least_step(tmp_path):
    result = run_bench(tmp_path, bench_of())
    assert result.returncode == 0, result.stderr
    codes = codes_of(result.stdout)
    np.testing.assert_allclose(codes, expected_codes(), atol=1e-6)
    step = 14 * 29.07e6 * 0.15 / 100e6
    assert figures_of(result.stdout)["fall_counts"] == pytest.approx(-step, abs=1e-6)
    assert figures_of(result.stdout)["fmax_mhz"] == pytest.approx(pin_freq(0.0) / 1e6, rel=1e-6)


def test_negative_side_falls_towards_zero(tmp_path):
    result = run_bench(tmp_path, bench_of(plan=LOW_PLAN), side="negative")
    assert result.returncode == 0, result.stderr
    np.testing.assert_allclose(codes_of(result.stdout), expected_codes(plan=LOW_PLAN), atol=1e-6)
    step = 14 * 29.07e6 * 0.15 / 100e6
    assert figures_of(result.stdout)["fall_counts"] == pytest.approx(-step, abs=1e-6)


def test_other_side_of_the_stimulus_is_refused(tmp_path):
    result = run_bench(tmp_path, bench_of(plan=LOW_PLAN), side="positive")
    assert result.returncode != 0
    assert "is not at" in result.stderr


def test_limited_ring_gives_no_fall_from_rounding(tmp_path):
    """With both rings held at one frequency the words' sums differ by whole counts between
    windows, and the interpolated phases take that out."""
    result = run_bench(tmp_path, bench_of(limit=44e6))
    assert result.returncode == 0, result.stderr
    np.testing.assert_allclose(codes_of(result.stdout), expected_codes(44e6), atol=1e-6)
    assert abs(figures_of(result.stdout)["fall_counts"]) < 1e-6


def test_missed_transitions_are_a_fall(tmp_path):
    bench = bench_of(limit=44e6)
    window = PLAN[3]
    edges = np.flatnonzero((bench.samples > window.window_start + 20e-9)
                           & (bench.samples < window.stop - 20e-9))[:5]
    bench.bumps = {edge: -1 for edge in edges}
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    codes = codes_of(result.stdout)
    cycles = int(result.stdout.splitlines()[4].split()[-1])
    assert codes[2] - codes[3] == pytest.approx(5 / cycles, abs=1e-6)
    assert figures_of(result.stdout)["fall_counts"] == pytest.approx(5 / cycles, abs=1e-6)


def test_phase_cycles_interpolates_inside_periods():
    rises = [np.arange(0, 20) * 10e-9 + offset for offset in (0.0, 3e-9)]
    assert counts.phase_cycles(rises, 12.5e-9, 47.5e-9) == pytest.approx(3.5, abs=1e-12)
    with pytest.raises(counts.periods.MeasureError):
        counts.phase_cycles(rises, 1e-9, 300e-9)


# FAULTS

@pytest.mark.parametrize("damage, reason", [
    ("no file", "cannot read"),
    ("stale stimulus", "v(inn_drv) is not at 0.15 V through the step"),
    ("late valid", "step 1 has"),
])
def test_fault_exits_with_reason(tmp_path, damage, reason):
    bench = bench_of()
    if damage == "stale stimulus":
        times, levels = bench.drives["v(inn_drv)"]
        bench.drives["v(inn_drv)"] = (times, np.where(np.isclose(levels, 0.15), 0.16, levels))
    elif damage == "late valid":
        bench.valid_edge = 88
    if damage != "no file":
        bench.write(tmp_path / "overrange.raw")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("overrange_post: ")
    assert reason in result.stderr
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)
