#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "tools"))
sys.path.insert(0, str(BENCHES))

import core_vf_plan  # noqa: E402
import linearity  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402

RAW_FILE = "core_vf.raw"
PHASES = 7
HYSTERESIS = 0.2  # of vdd, about the vdd/2 threshold of the restored phases
MIN_PERIODS = 2
RINGS = ("a", "b")
DRIVE_TOLERANCE = 1e-6  # volts


class PostError(ValueError):
    pass


def check_drive(plot, plan):
    """The pins are driven at the plan's levels through every window."""
    for step in plan:
        chosen = (plot.time >= step.window_start) & (plot.time <= step.stop)
        for name, level in (("v(inp_drv)", core_vf_plan.COMMON + step.vid / 2),
                            ("v(inn_drv)", core_vf_plan.COMMON - step.vid / 2)):
            found = plot.vector(name)[chosen]
            if len(found) == 0 or np.max(np.abs(found - level)) > DRIVE_TOLERANCE:
                raise PostError(f"{name} is not at {level:g} V through the window of the "
                                f"{step.vid * 1e3:+.0f} mV step, so the stimulus was not "
                                "written from this plan; rerun make build")


def ring_frequencies(run_dir, vdd, plan):
    plot = periods.read_raw(Path(run_dir) / RAW_FILE)
    time = plot.time
    if time[0] > plan[0].window_start or time[-1] < plan[-1].stop * (1 - 1e-9):
        raise PostError(f"time axis covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                        f"the bench needs 0 to {plan[-1].stop * 1e9:g} ns")
    check_drive(plot, plan)

    freqs = {}
    for ring in RINGS:
        rises = [periods.crossings(time, plot.vector(f"v(r{ring}{phase})"), vdd / 2,
                                   HYSTERESIS * vdd)
                 for phase in range(1, PHASES + 1)]
        row = []
        for step in plan:
            try:
                row.append(np.mean([periods.fit_frequency(edges, step.window_start, step.stop,
                                                          MIN_PERIODS) for edges in rises]))
            except periods.TooFewPeriods as err:
                raise PostError(f"ring {ring.upper()} at {step.vid * 1e3:+.0f} mV: {err}") from None
        freqs[ring] = np.array(row)
    return freqs


def measure(run_dir, vdd):
    plan = core_vf_plan.steps()
    freqs = ring_frequencies(run_dir, vdd, plan)
    x = np.array([step.vid for step in plan])
    fd = freqs["a"] - freqs["b"]
    span = linearity.signed_span(x, fd)
    figures = {
        "nl_pct": linearity.nonlinearity_pct(x, fd, span),
        "span_mhz": span / 1e6,
        "fmax_mhz": max(freqs["a"].max(), freqs["b"].max()) / 1e6,
    }
    return x, freqs, linearity.fit_line(x, fd), span, figures


def table(x, freqs, line, span):
    rows = [f"{'input mV':>9}{'f_A MHz':>11}{'f_B MHz':>11}{'fd MHz':>11}{'dev % span':>12}"]
    for vid, fa, fb in zip(x, freqs["a"], freqs["b"]):
        deviation = linearity.percent_of_span(fa - fb - line(vid), span)
        rows.append(f"{vid * 1e3:>+9.0f}{fa / 1e6:>11.5f}{fb / 1e6:>11.5f}"
                    f"{(fa - fb) / 1e6:>+11.5f}{deviation:>+12.4f}")
    return "\n".join(rows)


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Figures of the core's V-F bench.", RAW_FILE, argv)
        x, freqs, line, span, figures = measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"core_vf_post: {err}", file=sys.stderr)
        return 1

    print(table(x, freqs, line, span))
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
