import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "vf_post.py"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import periods  # noqa: E402
import vf_plan  # noqa: E402
import vf_post  # noqa: E402

VDD = 1.8
RAMP = 0.2e-9
PLAN = vf_plan.steps()
FIGURES = ["span_mhz", "nl_pct", "nl_even_pct", "offset_pct", "near_zero_pct", "fmax_mhz",
           "fmax_rail_mhz", "fa0_mhz", "fb0_mhz", "low_a_v", "low_b_v", "pulse_min_ns"]

# SYNTHETIC RINGS
# Ring A follows fa below and ring B fb, so that fd = 40 MHz/V x + 4 MHz/V^2 x^2
# + 10 MHz/V^3 x^3 + 10 kHz. Rail rings are chosen per point, 0 is a frozen ring and
# 5 MHz a ring too slow for two whole periods in the window.

RAIL_FREQS = {(0.0, 0.0): (12e6, 12.5e6), ("vdd", "vdd"): (40e6, 41e6),
              (0.0, "vdd"): (44e6, 0.0), ("vdd", 0.0): (5e6, 43e6)}
NEAR_BUMP = {2e-3: -50e3}  # extra on ring A at these near-zero points
SHORT_PHASE = ("B", 2)     # ring and phase index with the odd duty cycle
GLITCH_PHASE = ("A", 0)    # carries a 2 ns pulse in the settle time of step 3
PHASE_SPREAD = 1e-3        # phase k runs at f (1 + PHASE_SPREAD (k - 3)), so only the mean is f


def model_freqs(step):
    if step.kind == "rail":
        return RAIL_FREQS[(step.inp, step.inn)]
    x = step.vid
    fa = 30e6 + 20e6 * x + 4e6 * x**2 + 10e6 * x**3 + 10e3
    if step.kind == "near":
        fa += NEAR_BUMP.get(x, 0.0)
    return fa, 30e6 - 20e6 * x


def model_lows(ring, step, phase):
    if ring == "A":
        if step.kind != "full":
            return 0.55 if step.kind == "near" else 0.58
        return 0.45 if (step.index, phase) == (5, 1) else 0.30 + 0.002 * phase
    if step.kind != "full":
        return 0.57
    return 0.40 if (step.index, phase) == (17, 6) else 0.25 + 0.003 * phase


def phase_edges(freqs, offset, duty):
    rises, falls = [], []
    cycles = offset
    for step, freq in zip(PLAN, freqs):
        end = cycles + freq * (step.stop - step.start)
        for shift, found in ((0.0, rises), (duty, falls)):
            first = np.floor(cycles - shift) + 1 + shift
            count = int(np.floor(end - first)) + 1 if end >= first else 0
            found.extend(step.start + (first + np.arange(count) - cycles) / freq)
        cycles = end
    start_high = (offset % 1.0) < duty
    return np.array(rises), np.array(falls), start_high


def trapezoid(rises, falls, start_high):
    times = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(times)
    times, levels = times[order], levels[order]
    assert np.all(levels[1:] != levels[:-1]) and np.all(np.diff(times) > 2 * RAMP)
    corner_times = [0.0] + list(np.ravel(np.column_stack([times - RAMP / 2, times + RAMP / 2])))
    corner_levels = [float(start_high)] + list(np.ravel(np.column_stack([1 - levels, levels])))
    corner_times.append(max(PLAN[-1].stop, corner_times[-1] + RAMP))
    corner_levels.append(corner_levels[-1])
    return np.array(corner_times), np.array(corner_levels)


def settle_glitch(rises, falls, after):
    edges = np.sort(np.concatenate([rises, falls]))
    first = edges[np.searchsorted(edges, after)]
    middle = (first + edges[np.searchsorted(edges, after) + 1]) / 2
    pair = np.array([middle - 1e-9]), np.array([middle + 1e-9])
    if first in rises:
        return np.concatenate([rises, pair[1]]), np.concatenate([falls, pair[0]])
    return np.concatenate([rises, pair[0]]), np.concatenate([falls, pair[1]])


def synthetic_waves(duty=0.4, overrides=None):
    freqs = np.array([overrides.get(step.index, model_freqs(step)) if overrides
                      else model_freqs(step) for step in PLAN])
    corners = {}
    for column, ring in enumerate("AB"):
        for phase in range(7):
            offset = phase / 7 + (0.013 if ring == "A" else 0.057)
            phase_duty = duty if (ring, phase) == SHORT_PHASE else 0.5
            scale = 1 + PHASE_SPREAD * (phase - 3)
            rises, falls, start_high = phase_edges(freqs[:, column] * scale, offset, phase_duty)
            if (ring, phase) == GLITCH_PHASE:
                rises, falls = settle_glitch(rises, falls, PLAN[3].start + 5e-9)
            corners[ring, phase] = trapezoid(rises, falls, start_high)

    step_corners = [0.0] + [t for step in PLAN[1:] for t in (step.start, step.start + 1e-9)]
    time = np.unique(np.concatenate([np.array(step_corners + [PLAN[-1].stop])]
                                    + [times for times, _ in corners.values()]))
    waves = {}
    for ring in "AB":
        for phase in range(7):
            lows = [model_lows(ring, step, phase) for step in PLAN]
            low_levels = [lows[0]] + [level for before, after in zip(lows, lows[1:])
                                      for level in (before, after)]
            low = np.interp(time, step_corners, low_levels)
            unit = np.interp(time, *corners[ring, phase])
            waves[ring, "raw", phase] = low + (VDD - low) * unit
            waves[ring, "restored", phase] = VDD * unit
    return time, waves


def write_vf_raw(folder, duty=0.4, swap=False, overrides=None, drop=(), cut=None):
    time, waves = synthetic_waves(duty, overrides)
    names = {("A", "raw"): "pa", ("B", "raw"): "pb", ("A", "restored"): "ra",
             ("B", "restored"): "rb"}
    if swap:
        names = {(("B" if ring == "A" else "A"), kind): prefix
                 for (ring, kind), prefix in names.items()}
    vectors = {}
    for kind in ("raw", "restored"):
        for ring in "AB":
            for phase in range(7):
                name = f"v({names[ring, kind]}{phase + 1})"
                if name not in drop:
                    vectors[name] = waves[ring, kind, phase]
    if cut is not None:
        keep = time <= cut
        time = time[keep]
        vectors = {name: values[keep] for name, values in vectors.items()}
    folder.mkdir(parents=True, exist_ok=True)
    periods.write_raw(folder / "vf.raw", time, vectors)
    return folder / "vf.raw"


def expected_figures(duty=0.4, swap=False):
    freqs = {step.index: model_freqs(step) for step in PLAN}
    full = [step for step in PLAN if step.kind == "full"]
    near = [step for step in PLAN if step.kind == "near"]
    rail = [step for step in PLAN if step.kind == "rail"]
    sign = -1 if swap else 1
    x = np.array([step.vid for step in full])
    fd = sign * np.array([freqs[step.index][0] - freqs[step.index][1] for step in full])
    slope, intercept = np.polyfit(x, fd, 1)
    residual = fd - (slope * x + intercept)
    span = fd[-1] - fd[0]
    near_x = np.array([step.vid for step in near])
    near_fd = sign * np.array([freqs[step.index][0] - freqs[step.index][1] for step in near])
    rail_fastest = max(f for step in rail for f in freqs[step.index]
                       if f * vf_plan.WINDOW >= 3)
    fastest_b = max(freqs[step.index][1] for step in full + near)
    fa0, fb0 = freqs[full[10].index]
    low_a, low_b = 0.45, 0.40
    if swap:
        fa0, fb0, low_a, low_b = fb0, fa0, low_b, low_a
    return {
        "span_mhz": span / 1e6,
        "nl_pct": 100 * np.max(np.abs(residual)) / abs(span),
        "nl_even_pct": 100 * np.max(np.abs(residual + residual[::-1]) / 2) / abs(span),
        "offset_pct": 100 * fd[10] / abs(span),
        "near_zero_pct": 100 * np.max(np.abs(near_fd - (slope * near_x + intercept)))
        / abs(span),
        "fmax_mhz": max(max(freqs[step.index]) for step in full) / 1e6,
        "fmax_rail_mhz": rail_fastest / 1e6,
        "fa0_mhz": fa0 / 1e6,
        "fb0_mhz": fb0 / 1e6,
        "low_a_v": low_a,
        "low_b_v": low_b,
        "pulse_min_ns": min(duty, 1 - duty) * 1e9
        / (fastest_b * (1 + PHASE_SPREAD * (SHORT_PHASE[1] - 3))),
    }


def run_post(folder, env=None, args=None):
    command = [sys.executable, str(POST)]
    command += ["--dir", str(folder), "--vdd", str(VDD)] if args is None else args
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def figures_of(stdout):
    pairs = re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", stdout, re.MULTILINE)
    names = [name for name, _ in pairs]
    assert sorted(names) == sorted(FIGURES), names
    return {name: float(value) for name, value in pairs}


# KNOWN ANSWERS

@pytest.fixture(scope="module", params=[(0.4, False), (0.6, False), (0.4, True)],
                ids=["short-high", "short-low", "rings-swapped"])
def known_run(request, tmp_path_factory):
    duty, swap = request.param
    folder = tmp_path_factory.mktemp("vf")
    write_vf_raw(folder, duty=duty, swap=swap)
    return run_post(folder), expected_figures(duty, swap), swap


def test_figures_of_synthetic_rings(known_run):
    result, expected, _ = known_run
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected[name], rel=1e-6, abs=1e-9), name


def test_expected_figures_are_not_degenerate():
    expected = expected_figures()
    assert expected["span_mhz"] == pytest.approx(24 + 0.54, rel=1e-12)
    assert expected["nl_pct"] > 1.2 * expected["nl_even_pct"] > 0
    assert expected["fmax_mhz"] == pytest.approx(36.64, rel=1e-12)
    assert expected["fmax_rail_mhz"] == pytest.approx(44, rel=1e-12)
    assert expected["pulse_min_ns"] == pytest.approx(0.4 / 35.964e6 * 1e9, rel=1e-12)


def test_table_names_stalled_rings(known_run):
    result, _, swap = known_run
    rows = {line.split()[0]: line for line in result.stdout.splitlines()
            if line.strip() and line.split()[0].isdigit()}
    assert len(rows) == len(PLAN)
    frozen, slow = ("A", "B") if swap else ("B", "A")
    assert f"{frozen} stalled" in rows["31"]
    assert f"{slow} stalled" in rows["32"]
    assert "stalled" not in rows["29"] + rows["30"]


def test_environment_gives_folder_and_supply(tmp_path):
    write_vf_raw(tmp_path)
    result = run_post(tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)},
                      args=[])
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["span_mhz"] == pytest.approx(24.54, rel=1e-6)


# Every phase with the same count of whole periods in the window, 20 MHz.
@pytest.mark.parametrize("index, whole, accepted", [
    (4, 2, True), (4, 1, False), (25, 2, True), (25, 1, False), (30, 2, True), (30, 1, None)])
def test_fewest_periods_per_kind_of_step(index, whole, accepted):
    step = PLAN[index]
    rises = [step.window_start + 7e-9 + phase * 1e-9 + np.arange(whole + 1) * 50e-9
             for phase in range(7)]
    if accepted is False:
        with pytest.raises(vf_post.PostError):
            vf_post.ring_frequency(rises, step, "A")
    elif accepted is None:
        assert vf_post.ring_frequency(rises, step, "A") is None
    else:
        assert vf_post.ring_frequency(rises, step, "A") == pytest.approx(20e6, rel=1e-12)


# FAULTS

@pytest.mark.parametrize("damage", ["missing vector", "truncated", "short time",
                                    "too few periods", "too few near zero", "no file",
                                    "no supply"])
def test_fault_exits_with_reason(tmp_path, damage):
    args = None
    if damage == "missing vector":
        write_vf_raw(tmp_path, drop=("v(rb4)",))
    elif damage == "truncated":
        path = write_vf_raw(tmp_path)
        path.write_bytes(path.read_bytes()[:-4096])
    elif damage == "short time":
        write_vf_raw(tmp_path, cut=PLAN[-1].stop - 50e-9)
    elif damage == "too few periods":
        write_vf_raw(tmp_path, overrides={13: (6e6, 30e6)})
    elif damage == "too few near zero":
        write_vf_raw(tmp_path, overrides={24: (30e6, 6e6)})
    elif damage == "no supply":
        write_vf_raw(tmp_path)
        args = ["--dir", str(tmp_path)]
    result = run_post(tmp_path, args=args)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)


# STEP PLAN AND STIMULUS

def pwl_points(text, source):
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", joined, re.MULTILINE).group(1)
    tokens = body.split()
    times = [float(token.rstrip("n")) * 1e-9 for token in tokens[0::2]]
    levels = [VDD if token == "{vdd}" else float(token) for token in tokens[1::2]]
    return np.array(times), np.array(levels)


def test_committed_stimulus_is_generated():
    text = (ROOT / "benches" / "vf_stimulus.spice").read_text()
    assert text == vf_plan.stimulus_text()
    assert text.splitlines()[0].startswith("* Generated by benches/vf_plan.py")


def test_plan_order_and_timing():
    kinds = [step.kind for step in PLAN]
    assert kinds == ["full"] * 21 + ["near"] * 8 + ["rail"] * 4
    assert [step.vid for step in PLAN[:21]] == pytest.approx(np.linspace(-0.3, 0.3, 21))
    assert [step.vid * 1e3 for step in PLAN[21:29]] \
        == pytest.approx([-10, -2, -1, -0.5, 0.5, 1, 2, 10])
    assert [(step.inp, step.inn) for step in PLAN[29:]] \
        == [(0.0, 0.0), ("vdd", "vdd"), (0.0, "vdd"), ("vdd", 0.0)]
    assert PLAN[0].start == 0
    assert PLAN[0].window_start == pytest.approx(vf_plan.LEAD + 60e-9)
    for step in PLAN[1:]:
        assert step.window_start - step.start == pytest.approx(60e-9)
    for step in PLAN:
        assert step.stop - step.window_start == pytest.approx(300e-9)
    assert vf_plan.stop_time() == pytest.approx(vf_plan.LEAD + 33 * 360e-9)
    match = re.search(r"^\.param vf_stop=(\S+)$", vf_plan.stimulus_text(), re.MULTILINE)
    assert float(match.group(1)) == pytest.approx(vf_plan.LEAD + 33 * 360e-9, rel=1e-12)


def test_stimulus_levels_in_every_window():
    text = vf_plan.stimulus_text()
    inp = pwl_points(text, "Vinp")
    inn = pwl_points(text, "Vinn")
    for points in (inp, inn):
        assert np.all(np.diff(points[0]) > 0)
        assert points[0][-1] == pytest.approx(vf_plan.stop_time())
    for step in PLAN:
        for moment in (step.start + 2e-9, step.window_start, step.stop):
            plus = np.interp(moment, *inp)
            minus = np.interp(moment, *inn)
            if step.kind == "rail":
                expected = [VDD if level == "vdd" else level for level in (step.inp, step.inn)]
                assert [plus, minus] == pytest.approx(expected, abs=1e-12)
            else:
                assert plus - minus == pytest.approx(step.vid, abs=1e-12)
                assert (plus + minus) / 2 == pytest.approx(0.6, abs=1e-12)
