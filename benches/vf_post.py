#!/usr/bin/env python3
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "tools"))
sys.path.insert(0, str(BENCHES))

import counts  # noqa: E402
import linearity  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402
import vf_plan  # noqa: E402

RAW_FILE = "vf.raw"
PHASES = 7
HYSTERESIS = 0.2  # of vdd, about the vdd/2 threshold of the restored phases
MIN_PERIODS = 2  # the slowest ring, near 12 MHz at ss and -40 C, shows two in every 300 ns window
RAIL_MIN_PERIODS = 2
# Largest change of a ring between the halves of its window, in % of span. Half-window fits of a
# settled ring differ by up to 0.03% at typical from edge timing alone, and a drift under 0.1%
# moves the window's mean by under 0.05%.
SETTLE_PCT = 0.1
START_TOLERANCE = 0.1
DRIVE_TOLERANCE = 1e-6  # volts between the planned and the simulated drive
# The macro's vdd must rise by the planned step within this fraction. The package drops under
# 1 mV at full current, so a larger miss means a stimulus from another plan.
SUPPLY_TOLERANCE = 0.1
RINGS = {"A": ("xtop.pa", "ra"), "B": ("xtop.pb", "rb")}  # raw and restored prefixes


class PostError(ValueError):
    pass


class Unsettled(PostError):
    def __init__(self, message, report):
        super().__init__(message)
        self.report = report


@dataclass
class StepResult:
    step: vf_plan.Step
    freq: dict = field(default_factory=dict)     # ring to Hz, 0 when stalled
    halves: dict = field(default_factory=dict)   # ring to Hz in the earlier and later half
    stalled: list = field(default_factory=list)
    supply_rise: float = 0.0  # volts at the macro's vdd over the reference step

    @property
    def fd(self):
        return self.freq["A"] - self.freq["B"]

    def drift(self, ring):
        if ring not in self.halves:
            return 0.0
        early, late = self.halves[ring]
        return late - early


# WAVEFORMS

@dataclass
class Waves:
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]


def load(run_dir, plan):
    plot = periods.read_raw(Path(run_dir) / RAW_FILE)
    time = plot.time
    stop = plan[-1].stop
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise PostError(
            f"time axis covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"the bench needs 0 to {stop * 1e9:g} ns")
    names = ["v(en)", "v(inp_drv)", "v(inn_drv)", "v(ramp)", "v(switched)", "v(vdd)"]
    names += [f"v({prefix}{phase})" for prefixes in RINGS.values() for prefix in prefixes
              for phase in range(1, PHASES + 1)]
    return Waves(time, {name: plot.vector(name) for name in names})


def check_drive(waves, plan, vdd):
    """The drive levels inside every window are those of the plan."""
    for step in plan:
        planned = [vdd if level == vf_plan.SUPPLY else level for level in (step.inp, step.inn)]
        for name, level in zip(("v(inp_drv)", "v(inn_drv)"), planned):
            chosen = (waves.time >= step.window_start) & (waves.time <= step.stop)
            found = waves[name][chosen]
            if len(found) == 0 or np.max(np.abs(found - level)) > DRIVE_TOLERANCE:
                raise PostError(
                    f"step {step.label}: {name} is not at {level:g} V through its window, "
                    "so the stimulus was not written from this plan; rerun make build")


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


def ring_halves(rises, step):
    early, late = zip(*[periods.half_fits(edges, step.window_start, step.stop)
                        for edges in rises])
    return float(np.mean(early)), float(np.mean(late))


def transition_gap(rises, falls, start, stop, freq):
    """Shortest time between consecutive transitions of a ring's phases, in T/14."""
    merged = np.sort(np.concatenate([periods.inside(edges, start, stop)
                                     for edges in list(rises) + list(falls)]))
    if len(merged) < 2:
        raise PostError(f"fewer than two transitions in {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(np.diff(merged).min() * 2 * PHASES * freq)


def switching_point(waves, vdd):
    rises = periods.crossings(waves.time, waves["v(switched)"], vdd / 2, HYSTERESIS * vdd)
    if len(rises) != 1:
        raise PostError(f"the spare restorer switches {len(rises)} times on the ramp, "
                        "expected once")
    return float(np.interp(rises[0], waves.time, waves["v(ramp)"]))


def startup(waves, edges, results, vdd):
    """Start-up from en at the first window's input, against that input's own step."""
    enable, _ = periods.edges(waves.time, waves["v(en)"], vdd / 2, HYSTERESIS * vdd)
    if len(enable) != 1:
        raise PostError(f"en rises {len(enable)} times, the bench needs once")
    reference = [result for result in results
                 if result.step.kind == "full" and abs(result.step.vid - vf_plan.LEAD_VID) < 1e-9]
    if len(reference) != 1:
        raise PostError(f"the plan has no full-scale step at {vf_plan.LEAD_VID:+g} V")
    started = []
    for ring in RINGS:
        rises = [periods.inside(rise, enable[0], vf_plan.LEAD) for rise, _ in edges[ring]]
        try:
            started.append(counts.start_time(rises, reference[0].freq[ring], START_TOLERANCE))
        except periods.MeasureError as err:
            raise PostError(f"ring {ring} in the first window: {err}") from None
    return max(started) - enable[0]


def window_mean(time, signal, start, stop):
    """Time-weighted mean of a signal over a window."""
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise PostError(f"fewer than two samples in {start * 1e9:g} to {stop * 1e9:g} ns")
    time, signal = time[chosen], signal[chosen]
    return float(np.sum(np.diff(time) * (signal[1:] + signal[:-1]) / 2) / (time[-1] - time[0]))


def supply_sensitivity(waves, results):
    """fd per volt of the macro's vdd at each supply step, against the step at the same input."""
    nominal = {round(result.step.vid, 9): result for result in results
               if result.step.kind == "full"}
    found = {}
    for result in results:
        step = result.step
        if step.kind != "supply":
            continue
        reference = nominal.get(round(step.vid, 9))
        if reference is None:
            raise PostError(f"step {step.label} has no full-scale step at its input")
        rise = (window_mean(waves.time, waves["v(vdd)"], step.window_start, step.stop)
                - window_mean(waves.time, waves["v(vdd)"], reference.step.window_start,
                              reference.step.stop))
        if abs(rise - step.supply) > SUPPLY_TOLERANCE * step.supply:
            raise PostError(f"step {step.label}: vdd at the macro rises {rise * 1e3:.2f} mV over "
                            f"step {reference.step.label}, the plan raises it "
                            f"{step.supply * 1e3:g} mV; rerun make build")
        result.supply_rise = rise
        found[round(step.vid, 9)] = (result.fd - reference.fd) / rise
    for vid in vf_plan.SUPPLY_VIDS:
        if round(vid, 9) not in found:
            raise PostError(f"the plan has no supply step at {vid:+g} V")
    return found


def fastest(results):
    """Fastest ring over the given steps, in Hz."""
    return max(max(result.freq.values()) for result in results)


def shortest_pulse(edges, results):
    """Shortest whole high or low time of any restored phase in the windows of the steps."""
    pulses = []
    for result in results:
        step = result.step
        for phases in edges.values():
            for rise, fall in phases:
                pulses.extend(periods.shortest_pulses(rise, fall, step.window_start, step.stop))
    return min(pulses)


def measure(run_dir, vdd):
    plan = vf_plan.steps()
    waves = load(run_dir, plan)
    check_drive(waves, plan, vdd)
    level, band = vdd / 2, HYSTERESIS * vdd
    edges = {ring: [periods.edges(waves.time, waves[f"v({restored}{phase})"], level, band)
                    for phase in range(1, PHASES + 1)]
             for ring, (_, restored) in RINGS.items()}

    results = []
    for step in plan:
        result = StepResult(step)
        for ring in RINGS:
            rises = [rise for rise, _ in edges[ring]]
            freq = ring_frequency(rises, step, ring)
            if freq is None:
                result.stalled.append(ring)
                freq = 0.0
            elif step.kind != "rail":
                result.halves[ring] = ring_halves(rises, step)
            result.freq[ring] = freq
        results.append(result)

    full = [result for result in results if result.step.kind == "full"]
    near = [result for result in results if result.step.kind == "near"]
    rail = [result for result in results if result.step.kind == "rail"]
    supply = [result for result in results if result.step.kind == "supply"]

    # linearity: the line through full scale, the deviation over every point
    x = np.array([result.step.vid for result in full])
    fd = np.array([result.fd for result in full])
    line = linearity.fit_line(x, fd)
    span = linearity.signed_span(x, fd)
    near_x = np.array([result.step.vid for result in near])
    near_fd = np.array([result.fd for result in near])
    zero = full[int(np.argmin(np.abs(x)))]

    # settling inside each window
    drifts = [(abs(linearity.percent_of_span(result.drift(ring), span)), result, ring)
              for result in full + near + supply for ring in RINGS]
    worst, result, ring = max(drifts, key=lambda item: item[0])
    if worst > SETTLE_PCT:
        raise Unsettled(f"step {result.step.label}: ring {ring} moves {worst:.4f}% of span "
                        f"between the halves of its window, more than {SETTLE_PCT}%",
                        table(results, line, span))

    # raw low levels
    lows = {ring: max(periods.window_min(waves.time, waves[f"v({raw}{phase})"],
                                         result.step.window_start, result.step.stop)
                      for result in full for phase in range(1, PHASES + 1))
            for ring, (raw, _) in RINGS.items()}
    switch = switching_point(waves, vdd)

    # transition spacing
    gaps = []
    for result in full:
        for ring in RINGS:
            rises, falls = zip(*edges[ring])
            gaps.append(transition_gap(rises, falls, result.step.window_start, result.step.stop,
                                       result.freq[ring]))

    # supply sensitivity, also referred to the input through the mean gain over full scale
    sensitivity = supply_sensitivity(waves, results)
    positive = sensitivity[round(max(vf_plan.SUPPLY_VIDS), 9)]
    negative = sensitivity[round(min(vf_plan.SUPPLY_VIDS), 9)]
    gain = span / np.ptp(x)

    figures = {
        "span_mhz": span / 1e6,
        "nl_pct": linearity.deviation_pct(np.concatenate([x, near_x]),
                                          np.concatenate([fd, near_fd]), line, span),
        "nl_even_pct": linearity.even_bow_pct(x, fd - line(x), span),
        "offset_pct": linearity.offset_pct(x, fd, span),
        "near_zero_pct": linearity.deviation_pct(near_x, near_fd, line, span),
        "settle_pct": worst,
        "fmax_mhz": fastest(full) / 1e6,
        "fmax_rail_mhz": fastest(rail) / 1e6,
        "fa0_mhz": zero.freq["A"] / 1e6,
        "fb0_mhz": zero.freq["B"] / 1e6,
        "low_a_v": lows["A"],
        "low_b_v": lows["B"],
        "restorer_vsw_v": switch,
        "restorer_margin_v": switch - max(lows.values()),
        "pulse_min_ns": shortest_pulse(edges, full + near) * 1e9,
        "gap_min": min(gaps),
        "start_n08_ns": startup(waves, edges, results, vdd) * 1e9,
        "fd_vdd_pos_mhz_v": positive / 1e6,
        "fd_vdd_neg_mhz_v": negative / 1e6,
        "vin_vdd_pos_mv_v": positive / gain * 1e3,
        "vin_vdd_neg_mv_v": negative / gain * 1e3,
    }
    return results, line, span, figures


# REPORT

def table(results, line, span):
    rows = [f"{'step':>4}  {'input':<18}{'f_A MHz':>11}{'f_B MHz':>11}{'fd MHz':>11}"
            f"{'dev % span':>12}{'drift %':>9}  note"]
    for result in results:
        step = result.step
        deviation = drift = ""
        if step.kind != "rail":
            drift = max(abs(linearity.percent_of_span(result.drift(ring), span))
                        for ring in RINGS)
            drift = f"{drift:.4f}"
        if step.kind in ("full", "near"):
            deviation = f"{linearity.percent_of_span(result.fd - line(step.vid), span):+.4f}"
        note = " ".join(f"{ring} stalled" for ring in result.stalled)
        if not note and step.kind != "full":
            note = step.kind
        if result.supply_rise:
            note += f", vdd {result.supply_rise * 1e3:+.2f} mV at the macro"
        rows.append(f"{step.index:>4}  {step.label:<18}{result.freq['A'] / 1e6:>11.5f}"
                    f"{result.freq['B'] / 1e6:>11.5f}{result.fd / 1e6:>+11.5f}"
                    f"{deviation:>12}{drift:>9}  {note}".rstrip())
    return "\n".join(rows)


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Figures of the V-F bench from vf.raw.",
                                                  RAW_FILE, argv)
        results, line, span, figures = measure(folder, vdd)
    except Unsettled as err:
        print(err.report)
        print(f"vf_post: {err}", file=sys.stderr)
        return 1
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
