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
STOP = vf_plan.stop_time()
FIGURES = ["span_mhz", "nl_pct", "nl_even_pct", "offset_pct", "near_zero_pct", "settle_pct",
           "fmax_mhz", "fmax_rail_mhz", "fa0_mhz", "fb0_mhz", "low_a_v", "low_b_v",
           "restorer_vsw_v", "restorer_margin_v", "pulse_min_ns", "gap_min", "start_n08_ns",
           "fd_vdd_pos_mhz_v", "fd_vdd_neg_mhz_v", "vin_vdd_pos_mv_v", "vin_vdd_neg_mv_v"]
ENABLE = vf_plan.EN_RISE + 0.05e-9
SWITCH_LEVEL = 0.95     # input of the spare restorer at its switching point
RING_START = {"A": 70e-9, "B": 85e-9}
KICK_CYCLES = 2         # at 1.5 times the first window's frequency, after the ring starts

# SYNTHETIC RINGS
# Ring A follows fa below and ring B fb, so that fd = 40 MHz/V x + 4 MHz/V^2 x^2
# + 10 MHz/V^3 x^3 + 10 kHz. Rail rings are chosen per point, 0 is a frozen ring and
# 5 MHz a ring too slow for two whole periods in the window.

RAIL_FREQS = {(0.6, 0.0): (40e6, 41e6), (0.0, 0.6): (16e6, 16.5e6),
              (0.6, "vdd"): (44e6, 0.0), ("vdd", 0.6): (5e6, 43e6)}
NEAR_BUMP = {2e-3: -50e3}  # extra on ring A at these near-zero points
SHORT_PHASE = ("B", 2)     # ring and phase index with the odd duty cycle
GLITCH_PHASE = ("A", 0)    # carries a 2 ns pulse in the settle time of step 3
PHASE_SPREAD = 2e-5        # phase k runs at f (1 + PHASE_SPREAD (k - 3)), so only the mean is f

# SYNTHETIC SUPPLY
# The macro's vdd sits 0.3 mV under the board's and rises 29.7 mV in the supply steps, where each
# ring moves by its slope times that rise. fd then moves +8 MHz/V at +0.24 V and -4 MHz/V at
# -0.24 V.
PIN_DROP = 0.3e-3
PIN_RISE = 29.7e-3
SUPPLY_SLOPES = {0.24: (12e6, 4e6), -0.24: (5e6, 9e6)}  # Hz/V of ring A and ring B


def model_freqs(step):
    if step.kind == "rail":
        return RAIL_FREQS[(step.inp, step.inn)]
    if step.kind == "supply":
        slopes = SUPPLY_SLOPES[round(step.vid, 9)]
        return tuple(freq + slope * PIN_RISE
                     for freq, slope in zip(vid_freqs(step.vid), slopes))
    return vid_freqs(step.vid, step.kind)


def vid_freqs(x, kind="full"):
    fa = 30e6 + 20e6 * x + 4e6 * x**2 + 10e6 * x**3 + 10e3
    if kind == "near":
        fa += NEAR_BUMP.get(x, 0.0)
    return fa, 30e6 - 20e6 * x


def model_lows(ring, step, phase):
    if ring == "A":
        if step.kind != "full":
            return 0.55 if step.kind == "near" else 0.58
        return 0.45 if (step.index, phase) == (3, 1) else 0.30 + 0.002 * phase
    if step.kind != "full":
        return 0.57
    return 0.40 if (step.index, phase) == (16, 6) else 0.25 + 0.003 * phase


def segments(ring, overrides=None):
    """(start, stop, frequency) of a ring from its start to the end of the run."""
    column = "AB".index(ring)
    lead = vid_freqs(vf_plan.LEAD_VID)[column]
    kick_end = RING_START[ring] + KICK_CYCLES / (1.5 * lead)
    found = [(RING_START[ring], kick_end, 1.5 * lead), (kick_end, vf_plan.LEAD, lead)]
    for step in PLAN:
        freqs = (overrides or {}).get(step.index, model_freqs(step))
        if isinstance(freqs, list):  # (fraction of the step, fa, fb) pieces
            bounds = [step.start + fraction * (step.stop - step.start)
                      for fraction, _, _ in freqs] + [step.stop]
            found += [(begin, end, piece[1 + column])
                      for begin, end, piece in zip(bounds, bounds[1:], freqs)]
        else:
            found.append((step.start, step.stop, freqs[column]))
    return found


def phase_edges(pieces, offset, duty):
    rises, falls = [], []
    cycles = offset
    for start, stop, freq in pieces:
        end = cycles + freq * (stop - start)
        for shift, found in ((0.0, rises), (duty, falls)):
            first = np.floor(cycles - shift) + 1 + shift
            count = int(np.floor(end - first)) + 1 if end >= first else 0
            found.extend(start + (first + np.arange(count) - cycles) / freq)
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
    corner_times.append(max(STOP, corner_times[-1] + RAMP))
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


def synthetic_edges(duty=0.4, overrides=None):
    edges = {}
    for ring in "AB":
        pieces = segments(ring, overrides)
        for phase in range(7):
            offset = phase / 7 + (0.013 if ring == "A" else 0.057)
            phase_duty = duty if (ring, phase) == SHORT_PHASE else 0.5
            scale = 1 + PHASE_SPREAD * (phase - 3)
            rises, falls, start_high = phase_edges(
                [(start, stop, freq * scale) for start, stop, freq in pieces], offset,
                phase_duty)
            if (ring, phase) == GLITCH_PHASE:
                rises, falls = settle_glitch(rises, falls, PLAN[3].start + 5e-9)
            edges[ring, phase] = rises, falls, start_high
    return edges


def drive_corners(pin):
    level = {"inp": 1, "inn": -1}[pin]
    lead = vf_plan.COMMON + level * vf_plan.LEAD_VID / 2
    times, levels = [0.0, vf_plan.LEAD], [lead, lead]
    for step in PLAN:
        value = getattr(step, pin)
        times += [step.start, step.start + vf_plan.EDGE]
        levels += [levels[-1], VDD if value == "vdd" else value]
    return np.array(times[1:] + [STOP]), np.array(levels[1:] + [levels[-1]])


def synthetic_waves(duty=0.4, overrides=None):
    edges = synthetic_edges(duty, overrides)
    corners = {key: trapezoid(*value) for key, value in edges.items()}
    switch = SWITCH_LEVEL / VDD * STOP
    shapes = {
        "v(en)": (np.array([0, ENABLE - RAMP / 2, ENABLE + RAMP / 2, STOP]),
                  np.array([0, 0, VDD, VDD])),
        "v(inp_drv)": drive_corners("inp"),
        "v(inn_drv)": drive_corners("inn"),
        "v(ramp)": (np.array([0, STOP]), np.array([0, VDD])),
        "v(switched)": (np.array([0, switch - 0.5e-9, switch + 0.5e-9, STOP]),
                        np.array([0, 0, VDD, VDD])),
    }

    step_corners = [0.0] + [t for step in PLAN for t in (step.start, step.start + 1e-9)]
    time = np.unique(np.concatenate([np.array(step_corners + [STOP])]
                                    + [times for times, _ in corners.values()]
                                    + [times for times, _ in shapes.values()]))
    waves = {name: np.interp(time, *shape) for name, shape in shapes.items()}
    lifts = [0.0] + [PIN_RISE if step.kind == "supply" else 0.0 for step in PLAN]
    pin = [lifts[0]] + [level for before, after in zip(lifts, lifts[1:])
                        for level in (before, after)]
    waves["v(vdd)"] = VDD - PIN_DROP + np.interp(time, step_corners, pin)
    lead = {"A": 0.5, "B": 0.5}
    for ring in "AB":
        for phase in range(7):
            lows = [lead[ring]] + [model_lows(ring, step, phase) for step in PLAN]
            low_levels = [lows[0]] + [level for before, after in zip(lows, lows[1:])
                                      for level in (before, after)]
            low = np.interp(time, step_corners, low_levels)
            unit = np.interp(time, *corners[ring, phase])
            waves[ring, "raw", phase] = low + (VDD - low) * unit
            waves[ring, "restored", phase] = VDD * unit
    return time, waves


def write_vf_raw(folder, duty=0.4, swap=False, overrides=None, drop=(), cut=None, change=None):
    time, waves = synthetic_waves(duty, overrides)
    names = {("A", "raw"): "xtop.pa", ("B", "raw"): "xtop.pb", ("A", "restored"): "ra",
             ("B", "restored"): "rb"}
    if swap:
        names = {(("B" if ring == "A" else "A"), kind): prefix
                 for (ring, kind), prefix in names.items()}
    vectors = {name: waves[name] for name in ("v(en)", "v(inp_drv)", "v(inn_drv)", "v(ramp)",
                                              "v(switched)", "v(vdd)")}
    for kind in ("raw", "restored"):
        for ring in "AB":
            for phase in range(7):
                vectors[f"v({names[ring, kind]}{phase + 1})"] = waves[ring, kind, phase]
    if change is not None:
        change(time, vectors)
    vectors = {name: values for name, values in vectors.items() if name not in drop}
    if cut is not None:
        keep = time <= cut
        time = time[keep]
        vectors = {name: values[keep] for name, values in vectors.items()}
    folder.mkdir(parents=True, exist_ok=True)
    periods.write_raw(folder / "vf.raw", time, vectors)
    return folder / "vf.raw"


def started(edges, ring, freq):
    """End of the first whole period from which every period of every phase of the ring, up to
    the end of the first window, is within 10% of freq."""
    ends, good = [], []
    for phase in range(7):
        rises = edges[ring, phase][0]
        rises = rises[(rises > ENABLE) & (rises <= vf_plan.LEAD)]
        for before, after in zip(rises, rises[1:]):
            ends.append(after)
            good.append(abs(1 / (after - before) / freq - 1) <= 0.1)
    order = np.argsort(ends)
    ends, good = np.array(ends)[order], np.array(good)[order]
    bad = np.flatnonzero(~good)
    return ends[bad[-1] + 1]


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
    near_residual = near_fd - (slope * near_x + intercept)
    rail_fastest = max(f for step in rail for f in freqs[step.index]
                       if f * vf_plan.RAIL_WINDOW >= 3)
    fastest_b = max(freqs[step.index][1] for step in full + near)
    zero = [step for step in full if step.vid == 0][0]
    fa0, fb0 = freqs[zero.index]
    low_a, low_b = 0.45, 0.40
    if swap:
        fa0, fb0, low_a, low_b = fb0, fa0, low_b, low_a

    edges = synthetic_edges(duty)
    gaps = []
    for step in full:
        for column, ring in enumerate("AB"):
            merged = np.sort(np.concatenate(
                [np.concatenate(edges[ring, phase][:2]) for phase in range(7)]))
            merged = merged[(merged >= step.window_start) & (merged <= step.stop)]
            gaps.append(np.diff(merged).min() * 14 * freqs[step.index][column])
    lead = vid_freqs(vf_plan.LEAD_VID)
    start = max(started(edges, ring, lead[column]) for column, ring in enumerate("AB"))
    positive, negative = (sign * (SUPPLY_SLOPES[vid][0] - SUPPLY_SLOPES[vid][1])
                          for vid in (0.24, -0.24))
    gain = span / 0.6
    return {
        "span_mhz": span / 1e6,
        "nl_pct": 100 * max(np.max(np.abs(residual)), np.max(np.abs(near_residual)))
        / abs(span),
        "nl_even_pct": 100 * np.max(np.abs(residual + residual[::-1]) / 2) / abs(span),
        "offset_pct": 100 * fd[list(x).index(0.0)] / abs(span),
        "near_zero_pct": 100 * np.max(np.abs(near_residual)) / abs(span),
        "settle_pct": 0.0,
        "fmax_mhz": max(max(freqs[step.index]) for step in full) / 1e6,
        "fmax_rail_mhz": rail_fastest / 1e6,
        "fa0_mhz": fa0 / 1e6,
        "fb0_mhz": fb0 / 1e6,
        "low_a_v": low_a,
        "low_b_v": low_b,
        "restorer_vsw_v": SWITCH_LEVEL,
        "restorer_margin_v": SWITCH_LEVEL - 0.45,
        "pulse_min_ns": min(duty, 1 - duty) * 1e9
        / (fastest_b * (1 + PHASE_SPREAD * (SHORT_PHASE[1] - 3))),
        "gap_min": min(gaps),
        "start_n08_ns": (start - ENABLE) * 1e9,
        "fd_vdd_pos_mhz_v": positive / 1e6,
        "fd_vdd_neg_mhz_v": negative / 1e6,
        "vin_vdd_pos_mv_v": positive / gain * 1e3,
        "vin_vdd_neg_mv_v": negative / gain * 1e3,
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
    assert expected["nl_pct"] > expected["near_zero_pct"] > 0
    assert expected["nl_pct"] > 1.2 * expected["nl_even_pct"] > 0
    assert expected["fmax_mhz"] == pytest.approx(36.64, rel=1e-12)
    assert expected["fmax_rail_mhz"] == pytest.approx(44, rel=1e-12)
    assert expected["pulse_min_ns"] == pytest.approx(0.4 / (36e6 * (1 - PHASE_SPREAD)) * 1e9,
                                                     rel=1e-12)
    assert 0.1 < expected["gap_min"] < 1
    assert 60 < expected["start_n08_ns"] < 200
    assert expected["fd_vdd_pos_mhz_v"] == pytest.approx(8, rel=1e-12)
    assert expected["fd_vdd_neg_mhz_v"] == pytest.approx(-4, rel=1e-12)
    assert expected["vin_vdd_pos_mv_v"] == pytest.approx(8 / 24.54 * 0.6 * 1e3, rel=1e-12)


# A lock zone near zero: with fd 0.5 MHz low at +2 mV the near-zero points hold the largest
# deviation, and nl takes it.
def test_nonlinearity_takes_the_near_zero_points(tmp_path, monkeypatch):
    monkeypatch.setitem(NEAR_BUMP, 2e-3, -0.5e6)
    expected = expected_figures()
    assert expected["nl_pct"] == pytest.approx(expected["near_zero_pct"], rel=1e-12)
    assert expected["near_zero_pct"] > 2
    write_vf_raw(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["nl_pct"] == pytest.approx(expected["nl_pct"], rel=1e-6)


def test_table_names_stalled_rings(known_run):
    result, _, swap = known_run
    rows = {line.split()[0]: line for line in result.stdout.splitlines()
            if line.strip() and line.split()[0].isdigit()}
    assert len(rows) == len(PLAN)
    frozen, slow = ("A", "B") if swap else ("B", "A")
    rails = [str(step.index) for step in PLAN if step.kind == "rail"]
    assert f"{frozen} stalled" in rows[rails[2]]
    assert f"{slow} stalled" in rows[rails[3]]
    assert "stalled" not in rows[rails[0]] + rows[rails[1]]
    for step in PLAN:
        if step.kind == "supply":
            assert "supply, vdd +29.70 mV at the macro" in rows[str(step.index)]


def test_environment_gives_folder_and_supply(tmp_path):
    write_vf_raw(tmp_path)
    result = run_post(tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)},
                      args=[])
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["span_mhz"] == pytest.approx(24.54, rel=1e-6)


# Every phase with the same count of whole periods in the window, 20 MHz.
@pytest.mark.parametrize("index, whole, accepted", [
    (4, 2, True), (4, 1, False), (7, 2, True), (7, 1, False), (2, 2, True), (2, 1, False),
    (22, 2, True), (22, 1, None)])
def test_fewest_periods_per_kind_of_step(index, whole, accepted):
    step = PLAN[index]
    assert step.kind == {4: "full", 7: "near", 2: "supply", 22: "rail"}[index]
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
                                    "no supply", "unsettled", "stale stimulus",
                                    "restorer switches twice", "no macro supply",
                                    "supply not stepped", "supply stepped down",
                                    "unsettled supply step"])
def test_fault_exits_with_reason(tmp_path, damage):
    args = None
    reasons = {"unsettled": "moves", "stale stimulus": "rerun make build",
               "restorer switches twice": "switches 2 times", "no macro supply": "v(vdd)",
               "supply not stepped": "rises 0.00 mV", "supply stepped down": "rises -29.70 mV",
               "unsettled supply step": "moves"}
    supply_steps = [step for step in PLAN if step.kind == "supply"]
    if damage == "missing vector":
        write_vf_raw(tmp_path, drop=("v(rb4)",))
    elif damage == "no macro supply":
        write_vf_raw(tmp_path, drop=("v(vdd)",))
    elif damage in ("supply not stepped", "supply stepped down"):
        def flatten(time, vectors):
            step = supply_steps[-1]
            inside = (time >= step.window_start - 10e-9) & (time <= step.stop)
            level = VDD - PIN_DROP - (0.0 if damage == "supply not stepped" else PIN_RISE)
            vectors["v(vdd)"] = np.where(inside, level, vectors["v(vdd)"])
        write_vf_raw(tmp_path, change=flatten)
    elif damage == "unsettled supply step":
        # ring A 100 kHz slower in the later part of the window, as a rail still settling
        step = supply_steps[0]
        fa, fb = model_freqs(step)
        write_vf_raw(tmp_path, overrides={step.index: [(0.0, fa, fb), (0.6, fa - 100e3, fb)]})
    elif damage == "truncated":
        path = write_vf_raw(tmp_path)
        path.write_bytes(path.read_bytes()[:-4096])
    elif damage == "short time":
        write_vf_raw(tmp_path, cut=PLAN[-1].stop - 50e-9)
    elif damage == "too few periods":
        write_vf_raw(tmp_path, overrides={3: (6e6, 30e6)})
    elif damage == "too few near zero":
        write_vf_raw(tmp_path, overrides={6: (30e6, 6e6)})
    elif damage == "no supply":
        write_vf_raw(tmp_path)
        args = ["--dir", str(tmp_path)]
    elif damage == "unsettled":
        # ring B 100 kHz faster in the later part of a window, 0.4% of span
        fa, fb = model_freqs(PLAN[9])
        write_vf_raw(tmp_path, overrides={9: [(0.0, fa, fb), (0.6, fa, fb + 100e3)]})
    elif damage == "stale stimulus":
        def shift(time, vectors):
            inside = (time > PLAN[12].start + 2e-9) & (time < PLAN[12].stop - 2e-9)
            vectors["v(inp_drv)"] = np.where(inside, vectors["v(inp_drv)"] + 1e-3,
                                             vectors["v(inp_drv)"])
        write_vf_raw(tmp_path, change=shift)
    elif damage == "restorer switches twice":
        def bounce(time, vectors):
            low = (time > STOP - 100e-9) & (time < STOP - 50e-9)
            vectors["v(switched)"] = np.where(low, 0.0, vectors["v(switched)"])
        write_vf_raw(tmp_path, change=bounce)
    result = run_post(tmp_path, args=args)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert reasons.get(damage, "") in result.stderr
    assert not re.search(r"^\s*\S+\s*=", result.stdout, re.MULTILINE)


# The steps at +0.24 and -0.24 V must not be confused: with the slopes exchanged between
# them, the two figures exchange too.
def test_supply_figures_follow_their_steps(tmp_path, monkeypatch):
    monkeypatch.setitem(SUPPLY_SLOPES, 0.24, (5e6, 9e6))
    monkeypatch.setitem(SUPPLY_SLOPES, -0.24, (12e6, 4e6))
    write_vf_raw(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["fd_vdd_pos_mhz_v"] == pytest.approx(-4, rel=1e-6)
    assert figures["fd_vdd_neg_mhz_v"] == pytest.approx(8, rel=1e-6)
    assert figures["vin_vdd_neg_mv_v"] == pytest.approx(8 / 24.54 * 0.6 * 1e3, rel=1e-6)


# A macro supply that rises 28 mV, not the planned 30 mV, still gives the slopes themselves.
def test_supply_figures_use_the_rise_at_the_macro(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "PIN_RISE", 28e-3)
    write_vf_raw(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["fd_vdd_pos_mhz_v"] == pytest.approx(8, rel=1e-6)
    assert figures["fd_vdd_neg_mhz_v"] == pytest.approx(-4, rel=1e-6)


def test_settled_window_passes_below_the_band(tmp_path):
    fa, fb = model_freqs(PLAN[9])
    write_vf_raw(tmp_path, overrides={9: [(0.0, fa, fb), (0.6, fa, fb + 3e3)]})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert 0.005 < figures_of(result.stdout)["settle_pct"] < vf_post.SETTLE_PCT


# PICKS
# The fastest ring and the shortest pulse are found wherever they lie.

def pick_results(where, ring):
    results = []
    for step in PLAN[:5]:
        result = vf_post.StepResult(step, freq={"A": 30e6, "B": 29e6})
        results.append(result)
    results[where].freq[ring] = 41e6
    return results


@pytest.mark.parametrize("where", [0, 2, 4])
@pytest.mark.parametrize("ring", ["A", "B"])
def test_fastest_ring_anywhere(where, ring):
    assert vf_post.fastest(pick_results(where, ring)) == 41e6


@pytest.mark.parametrize("where", [0, 2, 4])
@pytest.mark.parametrize("ring, phase", [("A", 0), ("B", 6), ("B", 3)])
@pytest.mark.parametrize("level", ["high", "low"])
def test_shortest_pulse_anywhere(where, ring, phase, level):
    results = [vf_post.StepResult(step) for step in PLAN[:5]]
    edges = {}
    for name in "AB":
        edges[name] = []
        for index in range(7):
            rises = np.arange(0, 2.5e-6, 40e-9) + index * 3e-9 + 7e-9
            falls = rises + 20e-9
            if (name, index) == (ring, phase):
                step = PLAN[where]
                pick = rises[(rises > step.window_start + 50e-9)][0]
                if level == "high":
                    falls[rises == pick] = pick + 12e-9
                else:
                    rises[rises == pick] = pick - 8e-9
            edges[name].append((rises, falls))
    assert vf_post.shortest_pulse(edges, results) == pytest.approx(12e-9, abs=1e-15)


# STEP PLAN AND STIMULUS

def pwl_points(text, source):
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", joined, re.MULTILINE).group(1)
    tokens = body.split()
    times = [float(token.rstrip("n")) * 1e-9 for token in tokens[0::2]]
    levels = []
    for token in tokens[1::2]:
        supply = re.fullmatch(r"\{vdd([-+][0-9.e-]+)?\}", token)
        levels.append(VDD + float(supply.group(1) or 0) if supply else float(token))
    return np.array(times), np.array(levels)


def test_plan_order_and_timing():
    kinds = [step.kind for step in PLAN]
    assert kinds == ["full"] * 2 + ["supply"] + ["full"] * 3 + ["near"] * 4 + ["full"] \
        + ["near"] * 4 + ["full"] * 4 + ["supply"] + ["full"] + ["rail"] * 4
    full = [step.vid for step in PLAN if step.kind == "full"]
    assert full == pytest.approx(np.linspace(-0.3, 0.3, 11))
    vids = [step.vid for step in PLAN if step.kind in ("full", "near")]
    assert np.all(np.diff(vids) > 0) and np.max(np.diff(vids)) <= 0.06 + 1e-12
    for step in PLAN:
        if step.kind == "supply":
            before = PLAN[step.index - 1]
            assert before.kind == "full" and before.vid == step.vid
            assert step.supply == pytest.approx(0.03) and before.supply == 0
    assert sorted(step.vid for step in PLAN if step.kind == "supply") \
        == pytest.approx([-0.24, 0.24])
    assert [step.vid * 1e3 for step in PLAN if step.kind == "near"] \
        == pytest.approx([-10, -2, -1, -0.5, 0.5, 1, 2, 10])
    assert [(step.inp, step.inn) for step in PLAN[21:]] \
            == [(0.6, 0.0), (0.0, 0.6), (0.6, "vdd"), ("vdd", 0.6)]
    assert PLAN[0].start == vf_plan.LEAD
    for before, step in zip(PLAN, PLAN[1:]):
        assert step.start == before.stop
    for step in PLAN:
        settle = 150e-9 if step.kind == "rail" else 60e-9
        assert step.window_start - step.start == pytest.approx(settle)
        window = 200e-9 if step.kind == "rail" else 300e-9
        assert step.stop - step.window_start == pytest.approx(window)
    stop = vf_plan.LEAD + 21 * 360e-9 + 4 * 350e-9
    assert vf_plan.stop_time() == pytest.approx(stop)
    match = re.search(r"^\.param vf_stop=(\S+)$", vf_plan.stimulus_text(), re.MULTILINE)
    assert float(match.group(1)) == pytest.approx(stop, rel=1e-12)
    assert [step.vid for step in PLAN if step.kind == "full"].count(vf_plan.LEAD_VID) == 1


def test_stimulus_lead_enable_and_ramp():
    text = vf_plan.stimulus_text()
    inp = pwl_points(text, "Vinp")
    inn = pwl_points(text, "Vinn")
    for moment in (0, 100e-9, vf_plan.LEAD):
        assert np.interp(moment, *inp) - np.interp(moment, *inn) \
            == pytest.approx(vf_plan.LEAD_VID, abs=1e-12)
    enable = pwl_points(text, "Ven")
    assert np.interp([0, 19.9e-9, 20.05e-9, 20.2e-9, STOP], *enable) \
        == pytest.approx([0, 0, VDD / 2, VDD, VDD], abs=1e-9)
    ramp = pwl_points(text, "Vramp")
    assert np.interp([0, STOP / 2, STOP], *ramp) == pytest.approx([0, VDD / 2, VDD], abs=1e-12)


def test_stimulus_supply_in_every_window():
    supply = pwl_points(vf_plan.stimulus_text(), "Vsup")
    assert np.all(np.diff(supply[0]) > 0)
    assert supply[0][-1] == pytest.approx(vf_plan.stop_time())
    for moment in (0, 100e-9, vf_plan.LEAD):
        assert np.interp(moment, *supply) == pytest.approx(VDD, abs=1e-12)
    for step in PLAN:
        expected = VDD + (0.03 if step.kind == "supply" else 0.0)
        for moment in (step.start + 2e-9, step.window_start, step.stop - 1e-12):
            assert np.interp(moment, *supply) == pytest.approx(expected, abs=1e-12)


def test_stimulus_levels_in_every_window():
    text = vf_plan.stimulus_text()
    inp = pwl_points(text, "Vinp")
    inn = pwl_points(text, "Vinn")
    for points in (inp, inn):
        assert np.all(np.diff(points[0]) > 0)
        assert points[0][-1] == pytest.approx(vf_plan.stop_time())
    for step in PLAN:
        for moment in (step.start + 2e-9, step.window_start, step.stop - 1e-12):
            plus = np.interp(moment, *inp)
            minus = np.interp(moment, *inn)
            if step.kind == "rail":
                expected = [VDD if level == "vdd" else level for level in (step.inp, step.inn)]
                assert [plus, minus] == pytest.approx(expected, abs=1e-12)
            else:
                assert plus - minus == pytest.approx(step.vid, abs=1e-12)
                assert (plus + minus) / 2 == pytest.approx(0.6, abs=1e-12)
