import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "wake_post.py"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import test_counts as model  # noqa: E402

VDD = model.VDD
FIGURES = ["wake_ns", "valid_margin_ns", "start_ns", "count_error_pct", "code_range"]
STOP = 3.0e-6
ENABLE = 100e-9
CLOCK_START = 103.9e-9
FREQ = {"A": 33.4e6, "B": 28.6e6}
NEAR = {"A": 0.2e6, "B": -0.15e6}
CREEP = {"A": 0.09e6, "B": 0.03e6}
KICK_CYCLES = 3

# SYNTHETIC WAKE-UP
# Each ring runs KICK_CYCLES at twice its frequency, then NEAR off its frequency up to a whole
# number of four-cycle blocks from phi = 1/7, then CREEP off for two blocks, and then settles
# exactly. fd is outside the band of 0.12 MHz while either ring is NEAR off and inside it from
# then on, so fd over windows of four whole periods that slide one edge at a time settles
# within four periods after the later ring leaves NEAR. Ring A's NEAR lies inside twice the
# band and its CREEP outside half of it, so a band off by a factor of 2 either way moves the
# answer.
# The kick period that straddles the switch is more than 10 % fast for phases 1 to 5 and less
# for phase 6, so a ring starts at phi = KICK_CYCLES + 6/7.

SCENARIOS = {
    # start of A, start of B, fd windows before A and B settle
    "valid last": (160e-9, 140e-9, 1, 2),
    "ring B last": (140e-9, 160e-9, 2, 6),
    "ring A last": (160e-9, 140e-9, 7, 2),
}


def ring_profile(ring, windows):
    return [(2 * FREQ[ring], "cycle", KICK_CYCLES),
            (FREQ[ring] + NEAR[ring], "cycle", 4 * windows + 1 / 7),
            (FREQ[ring] + CREEP[ring], "cycle", 4 * (windows + 2) + 1 / 7),
            (FREQ[ring], None, None)]


def wake_bench(scenario="valid last", tails=None, **options):
    start_a, start_b, windows_a, windows_b = SCENARIOS[scenario]
    tails = tails or {}
    profiles = {"A": ring_profile("A", windows_a), "B": ring_profile("B", windows_b)}
    for ring, tail in tails.items():
        profiles[ring][-1] = (FREQ[ring], "time", tail[0])
        profiles[ring].append((tail[1], None, None))
    knots = {"A": model.ring_knots(start_a, profiles["A"], STOP),
             "B": model.ring_knots(start_b, profiles["B"], STOP)}
    return model.Bench(STOP, ENABLE, CLOCK_START, knots, **options)


def count_window(bench):
    """From the first word with valid high to the last word read inside the run."""
    first = bench.valid_edge - 1 - model.counts.LATENCY
    last = int(bench.read_edges()[-1]) - model.counts.LATENCY
    return first, last


def sliding_settle(bench, band=0.12e6):
    """fd settling time from four-period windows ending at every rising edge, worked out
    directly from the synthetic edges."""
    tracks = {}
    for ring in "AB":
        rises = [phase.rises[phase.rises >= ENABLE] for phase in bench.phases[ring]]
        merged = np.sort(np.concatenate(rises))
        stamps, freqs = [], []
        for first, last in zip(merged[:-28], merged[28:]):
            fits = []
            for edges in rises:
                inside = edges[(edges >= first) & (edges <= last)]
                fits.append(np.nan if len(inside) < 4 else
                            1 / np.polyfit(np.arange(len(inside)), inside, 1)[0])
            stamps.append(last)
            freqs.append(np.mean(fits))
        tracks[ring] = np.array(stamps), np.array(freqs)
    stamps = np.union1d(tracks["A"][0], tracks["B"][0])
    latest = {ring: np.searchsorted(tracks[ring][0], stamps, "right") - 1 for ring in "AB"}
    both = (latest["A"] >= 0) & (latest["B"] >= 0)
    fd = tracks["A"][1][latest["A"][both]] - tracks["B"][1][latest["B"][both]]
    outside = np.flatnonzero(~(np.abs(fd - (FREQ["A"] - FREQ["B"])) <= band))
    return stamps[both][outside[-1] + 1]


def expected_figures(scenario, bench):
    _, _, windows_a, windows_b = SCENARIOS[scenario]
    near_end = max(model.time_at(bench.rings["A"], 4 * windows_a + 1 / 7),
                   model.time_at(bench.rings["B"], 4 * windows_b + 1 / 7))
    settled = sliding_settle(bench)
    assert near_end < settled < near_end + 4 / min(FREQ.values())
    started = max(model.time_at(bench.rings[ring], KICK_CYCLES + 6 / 7) for ring in "AB")
    first, last = count_window(bench)
    mean = bench.differences()[first + 1:last + 1].mean()
    return {"wake_ns": (max(bench.valid_edge_time(), settled) - ENABLE) * 1e9,
            "valid_margin_ns": (bench.valid_edge_time() - settled) * 1e9,
            "start_ns": (started - ENABLE) * 1e9,
            "count_error_pct": 0.0,
            "code_range": mean * 2 / 0.8}


def run_post(folder, env=None, args=None):
    command = [sys.executable, str(POST)]
    command += ["--dir", str(folder), "--vdd", str(VDD)] if args is None else args
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def figures_of(stdout):
    pairs = re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    assert sorted(name for name, _ in pairs) == sorted(FIGURES), pairs
    assert stdout.count("=") == len(FIGURES)
    return {name: float(value) for name, value in pairs}


def run_bench(folder, bench, **write):
    bench.write(folder / "wake.raw", **write)
    return run_post(folder)


# KNOWN ANSWERS

@pytest.fixture(scope="module", params=list(SCENARIOS))
def known_run(request, tmp_path_factory):
    bench = wake_bench(request.param)
    result = run_bench(tmp_path_factory.mktemp("wake"), bench)
    return request.param, bench, result


def test_figures_of_synthetic_wake(known_run):
    scenario, bench, result = known_run
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = expected_figures(scenario, bench)
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected[name], abs=1e-6), name


def test_table_of_synthetic_wake(known_run):
    _, bench, result = known_run
    first, last = count_window(bench)
    rows = {line[:20].strip(): line[20:].split() for line in result.stdout.splitlines()}
    assert float(rows["ring A settled"][0]) == pytest.approx(33.4, abs=1e-5)
    assert float(rows["ring B settled"][0]) == pytest.approx(28.6, abs=1e-5)
    assert float(rows["fd settled"][0]) == pytest.approx(4.8, abs=1e-5)
    assert float(rows["valid rises"][0]) == pytest.approx(723.8, abs=1e-3)
    assert int(rows["cycles counted"][0]) == last - first == 228
    mean = bench.differences()[first + 1:last + 1].mean()
    assert float(rows["mean code"][0]) == pytest.approx(mean, abs=1e-5)


def test_scenarios_cover_both_orders():
    times = {}
    for scenario in SCENARIOS:
        bench = wake_bench(scenario)
        _, _, windows_a, windows_b = SCENARIOS[scenario]
        settled = {ring: model.time_at(bench.rings[ring], 4 * windows + 1 / 7)
                   + 4 / FREQ[ring] for ring, windows in (("A", windows_a), ("B", windows_b))}
        started = {ring: model.time_at(bench.rings[ring], KICK_CYCLES + 6 / 7) for ring in "AB"}
        times[scenario] = settled, started, bench.valid_edge_time()
    settled, _, valid = times["valid last"]
    assert max(settled.values()) < valid
    for ring, other in (("A", "B"), ("B", "A")):
        settled, started, valid = times[f"ring {ring} last"]
        assert settled[ring] > max(settled[other], valid)
    assert times["ring A last"][1]["A"] > times["ring A last"][1]["B"]
    assert times["ring B last"][1]["B"] > times["ring B last"][1]["A"]


def test_kick_periods_straddle_the_ten_percent_band():
    bench = wake_bench()
    for ring in "AB":
        knots = bench.rings[ring]
        for phase, fast in ((5, True), (6, False)):
            end = KICK_CYCLES + phase / 7
            period = model.time_at(knots, end) - model.time_at(knots, end - 1)
            assert (1 / period / FREQ[ring] - 1 > 0.1) == fast
        assert abs(NEAR[ring] / FREQ[ring]) < 0.1


def test_offsets_straddle_the_fd_band():
    band = 0.12e6
    states = {ring: {"near": NEAR[ring], "creep": CREEP[ring], "settled": 0.0} for ring in "AB"}
    for state_a, offset_a in states["A"].items():
        for state_b, offset_b in states["B"].items():
            outside = abs(offset_a - offset_b) > band
            assert outside == ("near" in (state_a, state_b))
    assert band / 2 < abs(CREEP["A"]) <= band < abs(NEAR["A"]) <= 2 * band


def test_pulse_before_enable_is_not_a_ring_edge(tmp_path):
    bench = wake_bench("ring A last", extra_pulse=("A", 1, 30e-9, 40e-9))
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = expected_figures("ring A last", bench)
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected[name], abs=1e-6), name


def test_environment_gives_folder_and_supply(tmp_path):
    wake_bench().write(tmp_path / "wake.raw")
    result = run_post(tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)},
                      args=[])
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == 0


def test_valid_before_settling_gives_a_negative_margin(tmp_path):
    bench = wake_bench("ring B last")
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["valid_margin_ns"] < -100
    assert figures["wake_ns"] == pytest.approx(
        figures["valid_margin_ns"] * -1 + (bench.valid_edge_time() - ENABLE) * 1e9, abs=1e-6)


@pytest.mark.parametrize("fraction", [-0.8, 0.4])
def test_code_range_of_another_input(tmp_path, fraction):
    bench = wake_bench()
    bench.write(tmp_path / "wake.raw")
    first, last = count_window(bench)
    mean = bench.differences()[first + 1:last + 1].mean()
    result = run_post(tmp_path, args=["--dir", str(tmp_path), "--vdd", str(VDD),
                                      "--fraction", str(fraction)])
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["code_range"] == pytest.approx(mean * 2 / fraction, abs=1e-6)


@pytest.mark.parametrize("args, reason", [
    (["--fraction", "0"], "gives no code range"),
    (["--fraction", "-1.5"], "gives no code range"),
    (["--cycles", "0"], "leave nothing to count"),
    (["--cycles", "229"], "228 whole clock cycles after valid, at least 229 needed"),
])
def test_bad_options_exit_with_reason(tmp_path, args, reason):
    wake_bench().write(tmp_path / "wake.raw")
    result = run_post(tmp_path, args=["--dir", str(tmp_path), "--vdd", str(VDD)] + args)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)


# COUNT ERRORS

def test_word_one_count_high(tmp_path):
    bench = wake_bench()
    first, last = count_window(bench)
    bench.bumps = {first + 40: 1}
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == pytest.approx(
        100 / (last - first) / 1.68, rel=1e-8)


def test_missing_pulse(tmp_path):
    bench = wake_bench()
    first, _ = count_window(bench)
    index = int(np.searchsorted(bench.phases["B"][4].rises, bench.samples[first + 100]))
    bench.dropped_pulse = ("B", 4, index)
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == pytest.approx(
        200 / 228 / 1.68, rel=1e-8)


@pytest.mark.parametrize("shift", [1, -1])
def test_words_off_by_one_edge(tmp_path, shift):
    bench = wake_bench(shift=shift)
    first, last = count_window(bench)
    miscount = model.expected_miscount(bench, first, last)
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == pytest.approx(
        100 * miscount / 228 / 1.68, rel=1e-8)


def test_words_of_swapped_sign(tmp_path):
    bench = wake_bench(sign=-1)
    first, last = count_window(bench)
    counted = bench.differences()[first + 1:last + 1].sum()
    assert counted > 140
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["count_error_pct"] == pytest.approx(
        100 * model.expected_miscount(bench, first, last) / 228 / 1.68, rel=1e-8)
    assert figures["code_range"] == pytest.approx(-counted / 228 * 2.5, rel=1e-8)


def test_first_words_after_valid_are_counted(tmp_path):
    bench = wake_bench()
    bench.bumps = {bench.valid_edge: 1}
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == pytest.approx(
        100 / 228 / 1.68, rel=1e-8)


def test_mid_level_bit_before_the_window_is_not_read(tmp_path):
    bench = wake_bench()
    first, _ = count_window(bench)
    bench.mid_bits = [(first + 1, 0)]
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["count_error_pct"] == 0


# FAULTS

@pytest.mark.parametrize("damage, reason", [
    ("mid-level bit", "code2 is between logic levels"),
    ("valid drops", "valid is low"),
    ("truncated", "truncated"),
    ("garbled", "unexpected header line"),
    ("missing vector", "v(xtop.ra5) is missing"),
    ("no file", "cannot read"),
    ("short run", "198 whole clock cycles after valid, at least 200 needed"),
    ("en never rises", "en rises 0 times"),
    ("ring stops", "ring B: a phase has no rising edge for"),
    ("fd drifts at the end", "fd does not settle"),
    ("no supply", "no supply"),
    ("no folder", "no run folder"),
])
def test_fault_exits_with_reason(tmp_path, damage, reason):
    args = None
    bench = wake_bench()
    first, last = count_window(bench)
    write = {}
    if damage == "mid-level bit":
        bench.mid_bits = [(first + 150, 2)]
    elif damage == "valid drops":
        bench.valid_drop = last - 5
    elif damage == "missing vector":
        write["drop"] = ("v(xtop.ra5)",)
    elif damage == "short run":
        write["cut"] = 2.70e-6
    elif damage == "en never rises":
        bench.enable = None
    elif damage == "ring stops":
        bench = wake_bench(tails={"B": (2.5e-6, 0.0)})
    elif damage == "fd drifts at the end":
        bench = wake_bench(tails={"A": (2.7e-6, FREQ["A"] + 0.5e6)})
    elif damage == "no supply":
        args = ["--dir", str(tmp_path)]
    elif damage == "no folder":
        args = ["--vdd", str(VDD)]

    if damage != "no file":
        path = bench.write(tmp_path / "wake.raw", **write)
        if damage == "truncated":
            path.write_bytes(path.read_bytes()[:-4096])
        elif damage == "garbled":
            path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pointz:", 1))
    result = run_post(tmp_path, args=args)
    assert result.returncode != 0
    assert result.stderr.startswith("wake_post: ")
    assert reason in result.stderr
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)


# CASES THAT MUST FAIL
# Stalled rings give no settled frequency, so the run fails. Swapped pins read no count error
# and break the code range row, and a word stream one clock late breaks the count.

def row_limit(config, name, bound):
    rows = tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]
    return [row[bound] for row in rows if row["name"] == name][0]


def swapped_bench():
    profiles = {ring: ring_profile(ring, windows) for ring, windows in (("A", 1), ("B", 2))}
    swapped = {"A": "B", "B": "A"}
    knots = {ring: model.ring_knots(start, profiles[swapped[ring]], STOP)
             for ring, start in (("A", 160e-9), ("B", 140e-9))}
    return model.Bench(STOP, ENABLE, CLOCK_START, knots)


@pytest.mark.parametrize("case", ["stalled rings", "swapped pins", "one-cycle slip"])
def test_case_fails_its_row(tmp_path, case):
    if case == "stalled rings":
        knots = {ring: model.ring_knots(140e-9, [(0.0, None, None)], STOP) for ring in "AB"}
        bench = model.Bench(STOP, ENABLE, CLOCK_START, knots)
    elif case == "swapped pins":
        bench = swapped_bench()
    else:
        bench = wake_bench(shift=1)
    result = run_bench(tmp_path, bench)
    if case == "stalled rings":
        assert result.returncode != 0
        assert "ring A" in result.stderr
        return
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    least_range = row_limit("isetta.toml", "code_range", "min")
    most_error = row_limit("isetta.limits.toml", "function", "max")
    if case == "one-cycle slip":
        assert figures["count_error_pct"] > 5 * most_error
    else:
        assert figures["count_error_pct"] == 0
        assert figures["code_range"] < 0 < least_range
