#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "tools"))
sys.path.insert(0, str(BENCHES))

import counts  # noqa: E402
import overrange_plan  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402

RAW_FILE = "overrange.raw"
DRIVES = ["v(inp_drv)", "v(inn_drv)"]
EN_TOLERANCE = 1e-9     # between the planned and the simulated en edge
DRIVE_TOLERANCE = 1e-6  # volts between the planned and the simulated drive
# A restored-phase transition this close to a window end is placed on the side where its
# sampler put it.
END_GUARD = 0.3e-9
# A window ends a ring period or more before its step does, so that the period holding its last
# edge, over which the phases are interpolated, ends before the input moves.
STEP_GUARD = 50e-9
TRANSITIONS = 2 * counts.PHASES  # a ring period, in transitions


class PostError(ValueError):
    pass


def check_drive(run, plan):
    """The drive levels inside every step are those of the plan."""
    for step in plan:
        start = step.start + overrange_plan.EDGE
        chosen = (run.time >= start) & (run.time <= step.stop)
        for name, level in (("v(inp_drv)", step.inp), ("v(inn_drv)", step.inn)):
            found = run.vectors[name][chosen]
            if len(found) == 0 or np.max(np.abs(found - level)) > DRIVE_TOLERANCE:
                raise PostError(
                    f"step {step.index + 1}: {name} is not at {level:g} V through the step, "
                    "so the stimulus was not written from this plan; rerun make build")


def window(run, step, enable):
    """Clock edges of a step's count window, from valid on the first step and from its settling
    time on the others. A ring whose transitions keep pace with the clock can sit within a
    sampler's aperture of the edges for hundreds of nanoseconds, so the ends are not moved to
    quiet edges; the samplers' own outputs place the transitions there."""
    first, last = counts.window_edges(run.clock, step.window_start or 0.0,
                                      step.stop - STEP_GUARD)
    if step.from_valid:
        first = run.valid_edge(enable) - 1 - counts.LATENCY
    if last - first < overrange_plan.MIN_CYCLES:
        raise PostError(f"step {step.index + 1} has {max(last - first, 0)} whole clock cycles "
                        f"in its window, at least {overrange_plan.MIN_CYCLES} needed")
    return first, last


class Point:
    """One step's mean code. The words' sum over the window is an integer, so the rings'
    phases at the window's two edges are interpolated between their rising edges: the mean code
    is the words' sum less the transitions counted from the phases, plus the rings' own
    interpolated transitions, per clock. Where every word counts right, it is the difference
    of the rings' frequencies in counts per clock, and a word that misses a transition lowers
    it by one count over the window."""

    def __init__(self, step, tally, cycles, freq, counted):
        self.step = step
        self.tally = tally
        self.cycles = cycles   # ring to interpolated periods over the window
        self.freq = freq       # ring to Hz over the window
        self.counted = counted  # transitions between the ends as the samplers placed them

    @property
    def mean_code(self):
        exact = TRANSITIONS * (self.cycles["A"] - self.cycles["B"])
        return (self.tally.code_sum - self.counted + exact) / self.tally.cycles


def measure(run_dir, vdd, side="positive"):
    plan = overrange_plan.steps(side)
    run = counts.read_run(Path(run_dir) / RAW_FILE, vdd, DRIVES, sampled=True)
    check_drive(run, plan)
    stop = overrange_plan.stop_time(side)
    if run.time[0] > 0 or run.end < stop * (1 - 1e-9):
        raise PostError(f"time axis covers {counts.ns(run.time[0])} to {counts.ns(run.end)}, "
                        f"the bench needs 0 to {counts.ns(stop)}")
    enable = run.enable_rise()
    if abs(enable - (overrange_plan.EN_RISE + overrange_plan.EN_EDGE / 2)) > EN_TOLERANCE:
        raise PostError(f"en rises at {counts.ns(enable)}, the plan has "
                        f"{counts.ns(overrange_plan.EN_RISE)}")
    points = []
    for step in plan:
        first, last = window(run, step, enable)
        start, stop = run.clock[first], run.clock[last]
        try:
            cycles = {ring: counts.phase_cycles(rises, start, stop)
                      for ring, rises in run.rises.items()}
        except periods.MeasureError as err:
            raise PostError(f"step {step.index + 1}: {err}") from None
        freq = {ring: value / (stop - start) for ring, value in cycles.items()}
        tally = run.tally(first, last)
        try:
            counted = tally.counted + run.decided(last, END_GUARD) - run.decided(first, END_GUARD)
        except periods.MeasureError as err:
            raise PostError(f"step {step.index + 1}: {err}") from None
        points.append(Point(step, tally, cycles, freq, counted))
    return points


def largest_fall(points):
    """Largest step of the mean code back towards zero as the pin moves further out, in counts
    per clock."""
    falls = []
    for side, outward in (("positive", +1), ("negative", -1)):
        codes = [point.mean_code for point in points if point.step.side == side]
        falls += [outward * (before - after) for before, after in zip(codes, codes[1:])]
    return max(falls)


def table(points):
    rows = [f"{'step':>4}  {'inp V':>6}  {'inn V':>6}  {'f_A MHz':>9}  {'f_B MHz':>9}"
            f"  {'words/cycle':>11}  {'mean code':>10}  {'error %':>8}  {'cycles':>6}"]
    for point in points:
        step, tally = point.step, point.tally
        rows.append(f"{step.index + 1:>4}  {step.inp:>6.2f}  {step.inn:>6.2f}"
                    f"  {point.freq['A'] / 1e6:>9.3f}  {point.freq['B'] / 1e6:>9.3f}"
                    f"  {tally.mean_code:>+11.4f}  {point.mean_code:>+10.6f}"
                    f"  {tally.error_pct:>8.3f}  {tally.cycles:>6d}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--side", choices=overrange_plan.SIDES, default="positive",
                        help="the side whose pin moves, as in the run's stimulus")
    options, rest = parser.parse_known_args(argv)
    try:
        folder, vdd = runfolder.folder_and_supply("Figures of the over-range bench from overrange.raw.", RAW_FILE, rest)
        points = measure(folder, vdd, options.side)
    except (ValueError, OSError) as err:
        print(f"overrange_post: {err}", file=sys.stderr)
        return 1

    print(table(points))
    print()
    print(f"fall_counts = {largest_fall(points):.9g}")
    print(f"fmax_mhz = {max(max(point.freq.values()) for point in points) / 1e6:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
