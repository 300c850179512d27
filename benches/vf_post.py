#!/usr/bin/env python3
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "tools"))
sys.path.insert(0, str(BENCHES))

import linearity  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402
import vf_plan  # noqa: E402

RAW_FILE = "vf.raw"
PHASES = 7
HYSTERESIS = 0.2  # of vdd, about the vdd/2 threshold of the restored phases
MIN_PERIODS = 2  # the slowest ring, near 12 MHz at ss and -40 C, shows two in every 300 ns window
RAIL_MIN_PERIODS = 2
RINGS = {"A": ("pa", "ra"), "B": ("pb", "rb")}  # raw and restored node prefixes


class PostError(ValueError):
    pass


@dataclass
class StepResult:
    step: vf_plan.Step
    freq: dict = field(default_factory=dict)  # ring to Hz, 0 when stalled
    stalled: list = field(default_factory=list)

    @property
    def fd(self):
        return self.freq["A"] - self.freq["B"]


# WAVEFORMS

def check_stimulus():
    expected = vf_plan.stimulus_text()
    try:
        committed = vf_plan.STIMULUS.read_text()
    except OSError as err:
        raise PostError(f"cannot read {vf_plan.STIMULUS}: {err.strerror}") from None
    if committed != expected:
        raise PostError(
            f"{vf_plan.STIMULUS.name} does not match the plan in vf_plan.py, "
            "so the windows would not be those simulated; rerun benches/vf_plan.py")


def load(run_dir, plan):
    plot = periods.read_raw(Path(run_dir) / RAW_FILE)
    time = plot.time
    stop = plan[-1].stop
    if time[0] > plan[0].window_start or time[-1] < stop * (1 - 1e-9):
        raise PostError(
            f"time axis covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"the bench needs 0 to {stop * 1e9:g} ns")
    raw, restored = {}, {}
    for ring, (raw_prefix, restored_prefix) in RINGS.items():
        raw[ring] = [plot.vector(f"v({raw_prefix}{phase})") for phase in range(1, PHASES + 1)]
        restored[ring] = [plot.vector(f"v({restored_prefix}{phase})")
                          for phase in range(1, PHASES + 1)]
    return time, raw, restored


# FREQUENCIES

def ring_frequency(rises, step, ring):
    minimum = RAIL_MIN_PERIODS if step.kind == "rail" else MIN_PERIODS
    freqs = []
    for phase, edges in enumerate(rises, start=1):
        try:
            freqs.append(periods.fit_frequency(edges, step.window_start, step.stop, minimum))
        except periods.TooFewPeriods as err:
            if step.kind == "rail":
                return None
            raise PostError(f"step {step.label}, ring {ring} phase {phase}: {err}") from None
    return float(np.mean(freqs))


def measure(run_dir, vdd):
    check_stimulus()
    plan = vf_plan.steps()
    time, raw, restored = load(run_dir, plan)
    level, band = vdd / 2, HYSTERESIS * vdd
    edges = {ring: [periods.edges(time, wave, level, band) for wave in waves]
             for ring, waves in restored.items()}

    results = []
    for step in plan:
        result = StepResult(step)
        for ring in RINGS:
            freq = ring_frequency([rise for rise, _ in edges[ring]], step, ring)
            if freq is None:
                result.stalled.append(ring)
                freq = 0.0
            result.freq[ring] = freq
        results.append(result)

    full = [result for result in results if result.step.kind == "full"]
    near = [result for result in results if result.step.kind == "near"]
    rail = [result for result in results if result.step.kind == "rail"]

    # linearity over full scale
    x = np.array([result.step.vid for result in full])
    fd = np.array([result.fd for result in full])
    line = linearity.fit_line(x, fd)
    span = linearity.signed_span(x, fd)
    near_x = np.array([result.step.vid for result in near])
    near_fd = np.array([result.fd for result in near])
    zero = full[int(np.argmin(np.abs(x)))]

    # raw low levels
    lows = {ring: max(periods.window_min(time, wave, result.step.window_start, result.step.stop)
                      for result in full for wave in raw[ring])
            for ring in RINGS}

    # restored pulse widths
    pulses = []
    for result in full + near:
        for ring in RINGS:
            for rise, fall in edges[ring]:
                pulses.extend(periods.shortest_pulses(rise, fall, result.step.window_start,
                                                      result.step.stop))

    figures = {
        "span_mhz": span / 1e6,
        "nl_pct": linearity.nonlinearity_pct(x, fd, span),
        "nl_even_pct": linearity.even_bow_pct(x, fd - line(x), span),
        "offset_pct": linearity.offset_pct(x, fd, span),
        "near_zero_pct": linearity.deviation_pct(near_x, near_fd, line, span),
        "fmax_mhz": max(max(result.freq.values()) for result in full) / 1e6,
        "fmax_rail_mhz": max(max(result.freq.values()) for result in rail) / 1e6,
        "fa0_mhz": zero.freq["A"] / 1e6,
        "fb0_mhz": zero.freq["B"] / 1e6,
        "low_a_v": lows["A"],
        "low_b_v": lows["B"],
        "pulse_min_ns": min(pulses) * 1e9,
    }
    return results, line, span, figures


# REPORT

def table(results, line, span):
    rows = [f"{'step':>4}  {'input':<18}{'f_A MHz':>11}{'f_B MHz':>11}{'fd MHz':>11}"
            f"{'dev % span':>12}  note"]
    for result in results:
        step = result.step
        if step.kind == "rail":
            deviation = ""
        else:
            deviation = f"{linearity.percent_of_span(result.fd - line(step.vid), span):+.4f}"
        note = " ".join(f"{ring} stalled" for ring in result.stalled)
        if not note and step.kind != "full":
            note = step.kind
        rows.append(f"{step.index:>4}  {step.label:<18}{result.freq['A'] / 1e6:>11.5f}"
                    f"{result.freq['B'] / 1e6:>11.5f}{result.fd / 1e6:>+11.5f}"
                    f"{deviation:>12}  {note}".rstrip())
    return "\n".join(rows)


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Figures of the V-F bench from vf.raw.", "vf.raw", argv)
        results, line, span, figures = measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"vf_post: {err}", file=sys.stderr)
        return 1

    print(table(results, line, span))
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
