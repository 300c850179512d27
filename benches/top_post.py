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
DRIVES = ["v(inp_drv)", "v(inn_drv)"]
EN_TOLERANCE = 1e-9     # between the planned and the simulated en edge
DRIVE_TOLERANCE = 1e-6  # volts between the planned and the simulated drive
END_GUARD = 0.3e-9      # no restored-phase transition this close to a window end


class PostError(ValueError):
    pass


def check_drive(run, plan, vdd):
    """The drive levels inside every window are those of the plan."""
    for step in plan:
        start = step.start + top_plan.EDGE
        chosen = (run.time >= start) & (run.time <= step.stop)
        for name, level in (("v(inp_drv)", step.inp), ("v(inn_drv)", step.inn)):
            found = run.vectors[name][chosen]
            if len(found) == 0 or np.max(np.abs(found - level)) > DRIVE_TOLERANCE:
                raise PostError(
                    f"step {step.index + 1}: {name} is not at {level:g} V through the step, "
                    "so the stimulus was not written from this plan; rerun make build")


def window(run, step, enable):
    """Clock edges of a step's count window. The first step counts from the first word with
    valid high, and the others from their settling time. Each end is moved inwards to an edge
    with no transition near it."""
    first, last = counts.window_edges(run.clock, step.window_start or 0.0, step.stop)
    if step.from_valid:
        first = run.valid_edge(enable) - 1 - counts.LATENCY
    else:
        first = run.quiet_edge(first, END_GUARD, +1)
    last = run.quiet_edge(last, END_GUARD, -1)
    if last - first < top_plan.MIN_CYCLES:
        raise PostError(f"step {step.index + 1} ({step.vid:+.2f} V) has "
                        f"{max(last - first, 0)} whole clock cycles in its window, "
                        f"at least {top_plan.MIN_CYCLES} needed")
    return first, last


def measure(run_dir, vdd):
    plan = top_plan.steps()
    run = counts.read_run(Path(run_dir) / RAW_FILE, vdd, DRIVES)
    check_drive(run, plan, vdd)
    if run.time[0] > 0 or run.end < top_plan.stop_time() * (1 - 1e-9):
        raise PostError(f"time axis covers {counts.ns(run.time[0])} to {counts.ns(run.end)}, "
                        f"the bench needs 0 to {counts.ns(top_plan.stop_time())}")
    enable = run.enable_rise()
    if abs(enable - (top_plan.EN_RISE + top_plan.EN_EDGE / 2)) > EN_TOLERANCE:
        raise PostError(f"en rises at {counts.ns(enable)}, the plan has "
                        f"{counts.ns(top_plan.EN_RISE)}")
    return [(step, run.tally(*window(run, step, enable))) for step in plan]


def code_range(results):
    """Code from -1 to +1 of full scale, from the outermost steps, in counts per clock."""
    low = min(results, key=lambda item: item[0].vid)
    high = max(results, key=lambda item: item[0].vid)
    return (high[1].mean_code - low[1].mean_code) / (high[0].vid - low[0].vid) \
        * 2 * top_plan.FULL_SCALE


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
    print(f"code_range = {code_range(results):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
