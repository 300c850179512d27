#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "tools"))
sys.path.insert(0, str(BENCHES))

import counts  # noqa: E402
import runfolder  # noqa: E402
import top_plan  # noqa: E402

RAW_FILE = "top.raw"
GUARD_CYCLES = 2        # after the first clock edge that follows valid, in the first step
EN_TOLERANCE = 1e-9     # between the planned and the simulated en edge


class PostError(ValueError):
    pass


def check_stimulus():
    expected = top_plan.stimulus_text()
    try:
        committed = top_plan.STIMULUS.read_text()
    except OSError as err:
        raise PostError(f"cannot read {top_plan.STIMULUS}: {err.strerror}") from None
    if committed != expected:
        raise PostError(
            f"{top_plan.STIMULUS.name} does not match the plan in top_plan.py, "
            "so the windows would not be those simulated; rerun benches/top_plan.py")


def window(run, step, valid):
    if step.from_valid:
        first = int(np.searchsorted(run.clock, valid, "right")) + GUARD_CYCLES
        last = counts.window_edges(run.clock, 0.0, step.stop)[1]
    else:
        first, last = counts.window_edges(run.clock, step.window_start, step.stop)
    if last - first < top_plan.MIN_CYCLES:
        raise PostError(f"step {step.index + 1} ({step.vid:+.2f} V) has "
                        f"{max(last - first, 0)} whole clock cycles in its window, "
                        f"at least {top_plan.MIN_CYCLES} needed")
    return first, last


def measure(run_dir, vdd):
    check_stimulus()
    plan = top_plan.steps()
    run = counts.read_run(Path(run_dir) / RAW_FILE, vdd)
    if run.time[0] > 0 or run.end < top_plan.stop_time() * (1 - 1e-9):
        raise PostError(f"time axis covers {counts.ns(run.time[0])} to {counts.ns(run.end)}, "
                        f"the bench needs 0 to {counts.ns(top_plan.stop_time())}")
    enable = run.enable_rise()
    if abs(enable - (top_plan.EN_RISE + top_plan.EN_EDGE / 2)) > EN_TOLERANCE:
        raise PostError(f"en rises at {counts.ns(enable)}, the plan has "
                        f"{counts.ns(top_plan.EN_RISE)}")
    valid = run.valid_rise(enable)
    return [(step, run.tally(*window(run, step, valid))) for step in plan]


def table(results):
    rows = [f"{'step':>4}  {'vid V':>6}  {'mean code':>10}  {'counts/cycle':>12}"
            f"  {'error %':>8}  {'cycles':>6}"]
    for step, count in results:
        rows.append(f"{step.index + 1:>4}  {step.vid:>+6.2f}  {count.mean_code:>+10.4f}"
                    f"  {count.mean_count:>+12.4f}  {count.error_pct:>8.4f}"
                    f"  {count.cycles:>6d}")
    return "\n".join(rows)


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Figures of the staircase bench from top.raw.", "top.raw", argv)
        results = measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"top_post: {err}", file=sys.stderr)
        return 1

    print(table(results))
    print()
    worst = max(count.error_pct for _, count in results)
    print(f"count_error_pct = {worst:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
