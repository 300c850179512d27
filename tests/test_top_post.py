import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "top_post.py"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import test_counts as model  # noqa: E402
import top_plan  # noqa: E402
import top_post  # noqa: E402

VDD = model.VDD
PLAN = top_plan.steps()
STOP = top_plan.stop_time()
ENABLE = top_plan.EN_RISE + top_plan.EN_EDGE / 2
CLOCK_START = 54.3e-9
SWITCH = 0.5e-9  # from a step's start to the rings' new frequency

# SYNTHETIC STAIRCASE
# Each ring starts with three cycles at twice its first frequency, then follows the steps with
# f_A = 30.7 MHz + 12 MHz/V vid and f_B = 29.9 MHz - 12 MHz/V vid, a code range of 2.016.


def ring_freq(ring, vid, gain=12e6):
    return 30.7e6 + gain * vid if ring == "A" else 29.9e6 - gain * vid


def drive_corners():
    """Drive levels of the plan, each step reached 1 ns after its start."""
    corners = {}
    for name, pin in (("v(inp_drv)", "inp"), ("v(inn_drv)", "inn")):
        times, levels = [0.0], [getattr(PLAN[0], pin)]
        for step in PLAN[1:]:
            times += [step.start, step.start + top_plan.EDGE]
            levels += [levels[-1], getattr(step, pin)]
        corners[name] = (np.array(times + [STOP]), np.array(levels + [levels[-1]]))
    return corners


def top_bench(enable=ENABLE, gain=12e6, **options):
    knots = {}
    for ring, delay in (("A", 40e-9), ("B", 45e-9)):
        profile = [(2 * ring_freq(ring, PLAN[0].vid, gain), "cycle", 3)]
        profile += [(ring_freq(ring, step.vid, gain), "time", after.start + SWITCH)
                    for step, after in zip(PLAN, PLAN[1:])]
        profile.append((ring_freq(ring, PLAN[-1].vid, gain), None, None))
        knots[ring] = model.ring_knots(ENABLE + delay, profile, STOP)
    return model.Bench(STOP, enable, CLOCK_START, knots, drives=drive_corners(), **options)


def windows(bench):
    clock = bench.samples
    events = np.concatenate([bench.events("A"), bench.events("B")])
    found = []
    for step in PLAN:
        if step.index == 0:
            first = bench.valid_edge - 2
        else:
            first = int(np.flatnonzero(clock >= step.start + 100e-9)[0])
            first = model.counts.quiet_edge(clock, events, first, 0.3e-9, +1)
        last = int(np.flatnonzero(clock <= step.stop)[-1])
        found.append((first, model.counts.quiet_edge(clock, events, last, 0.3e-9, -1)))
    return found


def step_errors(bench):
    """Count error of each step, from the words the bench makes and its true counts."""
    return [100 * model.expected_miscount(bench, first, last) / (last - first) / 1.68
            for first, last in windows(bench)]


def code_range(bench):
    spans = windows(bench)
    difference = bench.differences()
    means = [difference[first + 1:last + 1].mean() for first, last in spans]
    return (means[-1] - means[0]) / 0.48 * 0.6


def run_post(folder, env=None, args=None):
    command = [sys.executable, str(POST)]
    command += ["--dir", str(folder), "--vdd", str(VDD)] if args is None else args
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def run_bench(folder, bench, **write):
    bench.write(folder / "top.raw", **write)
    return run_post(folder)


def figures_of(stdout):
    pairs = re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    assert [name for name, _ in pairs] == ["count_error_pct", "code_range"]
    assert stdout.count("=") == 2
    return {name: float(value) for name, value in pairs}


def figure_of(stdout):
    return figures_of(stdout)["count_error_pct"]


def rows_of(stdout):
    rows = [line.split() for line in stdout.splitlines() if line.split()[:1]
            and line.split()[0].isdigit()]
    return [(int(row[0]), float(row[1]), float(row[2]), float(row[3]), float(row[4]),
             int(row[5])) for row in rows]


# KNOWN ANSWERS

@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    bench = top_bench()
    return bench, run_bench(tmp_path_factory.mktemp("top"), bench)


def test_clean_staircase_has_no_count_error(known_run):
    _, result = known_run
    assert result.returncode == 0, result.stderr
    assert figure_of(result.stdout) == 0


def test_table_gives_input_and_mean_code(known_run):
    bench, result = known_run
    difference = bench.differences()
    rows = rows_of(result.stdout)
    assert len(rows) == 5
    for row, step, (first, last) in zip(rows, PLAN, windows(bench)):
        mean = difference[first + 1:last + 1].mean()
        assert row[0] == step.index + 1
        assert row[1] == pytest.approx(step.vid, abs=1e-9)
        assert row[2] == pytest.approx(mean, abs=1e-4)
        assert row[3] == pytest.approx(mean, abs=1e-4)
        assert row[4] == 0
        assert row[5] == last - first
    assert 88 <= rows[0][5] <= 94 and all(94 <= row[5] <= 99 for row in rows[1:])

    # 14 transitions a ring period, so the mean code is near 14 fd / 100 MHz
    means = np.array([row[2] for row in rows])
    np.testing.assert_allclose(means, 14 * (0.8e6 + 24e6 * np.array(top_plan.LEVELS)) / 100e6,
                               atol=0.03)
    assert figures_of(result.stdout)["code_range"] == pytest.approx(code_range(bench), rel=1e-9)
    assert code_range(bench) == pytest.approx(14 * 24e6 * 0.6 / 100e6, abs=0.02)


# Unequal errors in both orders, and the first step, which counts from valid.
@pytest.mark.parametrize("bumps, worst", [({1: 1, 3: 2}, 3), ({1: 2, 3: 1}, 1),
                                          ({0: 1, 4: 1}, 0)])
def test_worst_step(tmp_path, bumps, worst):
    bench = top_bench()
    spans = windows(bench)
    bench.bumps = {spans[step][0] + 10: size for step, size in bumps.items()}
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    first, last = spans[worst]
    expected = 100 * bumps[worst] / (last - first) / 1.68
    assert figure_of(result.stdout) == pytest.approx(expected, rel=1e-8)
    errors = [row[4] for row in rows_of(result.stdout)]
    for step in range(5):
        size = bumps.get(step, 0)
        first, last = spans[step]
        assert errors[step] == pytest.approx(100 * size / (last - first) / 1.68, abs=1e-4)


@pytest.mark.parametrize("options", [{"shift": 1}, {"shift": -1}, {"sign": -1}],
                         ids=["late", "early", "sign"])
def test_faulty_word_streams(tmp_path, options):
    bench = top_bench(**options)
    expected = step_errors(bench)
    assert max(expected) > 0.3
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figure_of(result.stdout) == pytest.approx(max(expected), rel=1e-8)
    np.testing.assert_allclose([row[4] for row in rows_of(result.stdout)], expected, atol=1e-4)


def test_missing_pulse(tmp_path):
    bench = top_bench()
    first, last = windows(bench)[2]
    index = int(np.searchsorted(bench.phases["A"][6].rises, bench.samples[first + 20]))
    bench.dropped_pulse = ("A", 6, index)
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figure_of(result.stdout) == pytest.approx(200 / (last - first) / 1.68, rel=1e-8)


def test_environment_gives_folder_and_supply(tmp_path):
    top_bench().write(tmp_path / "top.raw")
    result = run_post(tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)},
                      args=[])
    assert result.returncode == 0, result.stderr
    assert figure_of(result.stdout) == 0


# FAULTS

@pytest.mark.parametrize("damage, reason", [
    ("mid-level bit", "code3 is between logic levels"),
    ("valid drops", "valid is low"),
    ("truncated", "truncated"),
    ("garbled", "unexpected header line"),
    ("missing vector", "v(xtop.rb2) is missing"),
    ("no file", "cannot read"),
    ("short run", "the bench needs 0 to 6020.000 ns"),
    ("late valid", "step 1 (-0.24 V) has 43 whole clock cycles"),
    ("en late", "en rises at 60.000 ns"),
    ("stale stimulus", "v(inn_drv) is not at 0.66 V through the step"),
    ("no supply", "no supply"),
])
def test_fault_exits_with_reason(tmp_path, damage, reason):
    args = None
    bench = top_bench()
    spans = windows(bench)
    write = {}
    if damage == "mid-level bit":
        bench.mid_bits = [(spans[2][0] + 30, 3)]
    elif damage == "valid drops":
        bench.valid_drop = spans[4][1] - 3
    elif damage == "missing vector":
        write["drop"] = ("v(xtop.rb2)",)
    elif damage == "short run":
        write["cut"] = STOP - 10e-9
    elif damage == "late valid":
        bench.valid_edge = 110
    elif damage == "en late":
        bench.enable = 60e-9
    elif damage == "stale stimulus":
        times, levels = bench.drives["v(inn_drv)"]
        bench.drives["v(inn_drv)"] = (times, np.where(np.isclose(levels, 0.66), 0.67, levels))
    elif damage == "no supply":
        args = ["--dir", str(tmp_path)]

    if damage != "no file":
        path = bench.write(tmp_path / "top.raw", **write)
        if damage == "truncated":
            path.write_bytes(path.read_bytes()[:-4096])
        elif damage == "garbled":
            path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pointz:", 1))
    result = run_post(tmp_path, args=args)
    assert result.returncode != 0
    assert result.stderr.startswith("top_post: ")
    assert reason in result.stderr
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)


# STEP PLAN AND STIMULUS

def pwl_points(text, source):
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^{source} (\S+) 0 PWL\(([^)]*)\)", joined, re.MULTILINE)
    tokens = body.group(2).split()
    times = [float(token.rstrip("n")) * 1e-9 for token in tokens[0::2]]
    levels = [VDD if token == "{vdd}" else float(token) for token in tokens[1::2]]
    return body.group(1), np.array(times), np.array(levels)


def test_stimulus_elements():
    text = top_plan.stimulus_text()
    elements = [line.split()[0] for line in text.splitlines()
                if line and line[0] not in "*+"]
    assert sorted(elements) == [".param", "Ven", "Vinn", "Vinp"]
    match = re.search(r"^\.param top_stop=(\S+)$", text, re.MULTILINE)
    assert float(match.group(1)) == pytest.approx(6.02e-6, rel=1e-12)


def test_plan_timing():
    assert [step.vid for step in PLAN] == [-0.24, -0.12, 0.0, 0.12, 0.24]
    assert [step.start for step in PLAN] == pytest.approx([0, 1.6e-6, 2.7e-6, 3.8e-6, 4.9e-6])
    assert [step.stop for step in PLAN] == pytest.approx([1.6e-6, 2.7e-6, 3.8e-6, 4.9e-6,
                                                          6.0e-6])
    assert PLAN[0].from_valid and PLAN[0].window_start is None
    for step in PLAN[1:]:
        assert step.window_start - step.start == pytest.approx(100e-9)
        assert (step.stop - step.window_start) / 10e-9 >= top_plan.MIN_CYCLES
    # valid near 0.7 us leaves the first step about 87 cycles
    assert (PLAN[0].stop - 0.7e-6) / 10e-9 - 3 >= top_plan.MIN_CYCLES


def test_stimulus_levels():
    text = top_plan.stimulus_text()
    node_p, time_p, inp = pwl_points(text, "Vinp")
    node_n, time_n, inn = pwl_points(text, "Vinn")
    node_e, time_e, enable = pwl_points(text, "Ven")
    assert (node_p, node_n, node_e) == ("inp_drv", "inn_drv", "en_drv")
    for times in (time_p, time_n, time_e):
        assert np.all(np.diff(times) > 0)
        assert times[-1] == pytest.approx(STOP)
    for step in PLAN:
        for moment in (step.start + 1.01e-9, step.start + 100e-9, step.stop):
            plus = np.interp(moment, time_p, inp)
            minus = np.interp(moment, time_n, inn)
            assert plus - minus == pytest.approx(step.vid, abs=1e-12)
            assert (plus + minus) / 2 == pytest.approx(0.6, abs=1e-12)
    for step in PLAN[1:]:
        before = np.interp(step.start, time_p, inp) - np.interp(step.start, time_n, inn)
        assert before == pytest.approx(PLAN[step.index - 1].vid, abs=1e-12)
    assert np.interp([0, 49.99e-9, 50.05e-9, 50.1e-9, STOP], time_e, enable) \
        == pytest.approx([0, 0, VDD / 2, VDD, VDD], abs=1e-9)


# CASES THAT MUST FAIL
# Each breaks a row of the sign-off configuration: stalled rings and swapped pins read no count
# error, so the code range row holds them, and a word stream one clock late breaks the count.

def row_limit(config, name, bound):
    rows = tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]
    return [row[bound] for row in rows if row["name"] == name][0]


@pytest.mark.parametrize("case", ["stalled rings", "swapped pins", "one-cycle slip"])
def test_case_fails_its_row(tmp_path, case):
    if case == "stalled rings":
        knots = {ring: model.ring_knots(ENABLE + 40e-9, [(0.0, None, None)], STOP)
                 for ring in "AB"}
        bench = model.Bench(STOP, ENABLE, CLOCK_START, knots, drives=drive_corners())
    elif case == "swapped pins":
        bench = top_bench(gain=-12e6)
    else:
        bench = top_bench(shift=1)
    result = run_bench(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    least_range = row_limit("isetta.toml", "code_range_tt", "min")
    most_error = row_limit("isetta.limits.toml", "function_tt", "max")
    if case == "one-cycle slip":
        assert figures["count_error_pct"] > 5 * most_error
        assert figures["code_range"] >= least_range
    else:
        assert figures["count_error_pct"] == 0
        assert figures["code_range"] < least_range
