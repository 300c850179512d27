#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import counts  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402

RAW_FILE = "wake.raw"
SPAN = 12e6              # the specification's least span
SETTLE_BAND = 0.01 * SPAN
SETTLED_TIME = 1e-6      # settled values are fitted over this much at the end of the run
WINDOW_PERIODS = 4
START_TOLERANCE = 0.1
STALL_PERIODS = 2        # longest gap between rising edges in the settled fit, in periods
MIN_CYCLES = 200
INPUT_FRACTION = 0.8     # of full scale, with the zero offset that vf holds, signed


class PostError(ValueError):
    pass


@dataclass
class Wake:
    enable: float
    valid: float
    settled: dict        # ring to Hz over the end of the run
    fd_settle: float
    starts: dict         # ring to start time
    count: counts.Tally
    fraction: float = INPUT_FRACTION

    @property
    def fd(self):
        return self.settled["A"] - self.settled["B"]

    def figures(self):
        return {
            "wake_ns": (max(self.valid, self.fd_settle) - self.enable) * 1e9,
            "valid_margin_ns": (self.valid - self.fd_settle) * 1e9,
            "start_ns": (max(self.starts.values()) - self.enable) * 1e9,
            "count_error_pct": self.count.error_pct,
            "code_range": self.code_range,
        }

    @property
    def code_range(self):
        """Code from -1 to +1 of full scale, in counts per clock."""
        return self.count.mean_code * 2 / self.fraction


def measure(run_dir, vdd, min_cycles=MIN_CYCLES, fraction=INPUT_FRACTION):
    run = counts.read_run(Path(run_dir) / RAW_FILE, vdd)
    enable = run.enable_rise()
    valid = run.valid_rise(enable)
    fit_start = run.end - SETTLED_TIME
    if fit_start <= enable:
        raise PostError(f"the run ends {counts.ns(run.end - enable)} after en rises, "
                        f"too soon for a settled fit over {counts.ns(SETTLED_TIME)}")

    # settled frequencies and start-up
    rises = {ring: [periods.inside(edges, enable, run.end) for edges in phases]
             for ring, phases in run.rises.items()}
    settled, starts, tracks = {}, {}, {}
    for ring, phases in rises.items():
        try:
            settled[ring] = counts.ring_frequency(phases, fit_start, run.end)
            starts[ring] = counts.start_time(phases, settled[ring], START_TOLERANCE)
        except periods.MeasureError as err:
            raise PostError(f"ring {ring}: {err}") from None
        # A ring that stops inside the fit still has enough whole periods for it.
        gap = counts.longest_gap(phases, fit_start, run.end)
        if gap > STALL_PERIODS / settled[ring]:
            raise PostError(f"ring {ring}: a phase has no rising edge for {counts.ns(gap)} "
                            f"in the last {counts.ns(SETTLED_TIME)}")
        tracks[ring] = counts.window_track(phases, WINDOW_PERIODS)

    # differential frequency
    stamps, fd = counts.difference_track(*tracks["A"], *tracks["B"])
    try:
        fd_settle = counts.settle_time(stamps, fd, settled["A"] - settled["B"], SETTLE_BAND)
    except periods.MeasureError as err:
        raise PostError(f"fd does not settle: {err}") from None

    # count window, from the first word with valid high
    first = run.valid_edge(enable) - 1 - counts.LATENCY
    last = len(run.words.times) - 1 - counts.LATENCY
    if last - first < min_cycles:
        raise PostError(f"{max(last - first, 0)} whole clock cycles after valid, "
                        f"at least {min_cycles} needed")
    count = run.tally(first, last)
    return Wake(enable, valid, settled, fd_settle, starts, count, fraction)


def table(wake):
    count = wake.count
    rows = [
        f"en rises            {wake.enable * 1e9:12.3f} ns",
        f"valid rises         {wake.valid * 1e9:12.3f} ns",
        f"fd settles          {wake.fd_settle * 1e9:12.3f} ns",
        f"valid after settled {(wake.valid - wake.fd_settle) * 1e9:12.3f} ns",
        f"ring A starts       {wake.starts['A'] * 1e9:12.3f} ns",
        f"ring B starts       {wake.starts['B'] * 1e9:12.3f} ns",
        f"ring A settled      {wake.settled['A'] / 1e6:12.5f} MHz",
        f"ring B settled      {wake.settled['B'] / 1e6:12.5f} MHz",
        f"fd settled          {wake.fd / 1e6:+12.5f} MHz",
        f"cycles counted      {count.cycles:12d}",
        f"mean code           {count.mean_code:+12.5f}",
        f"counts per cycle    {count.mean_count:+12.5f}",
        f"code range          {wake.code_range:+12.5f}",
    ]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--fraction", type=float, default=INPUT_FRACTION,
                        help="input of the run, in signed fractions of full scale")
    parser.add_argument("--cycles", type=int, default=MIN_CYCLES,
                        help="least whole clock cycles counted after valid")
    options, rest = parser.parse_known_args(argv)
    try:
        if not 0.1 <= abs(options.fraction) <= 1:
            raise ValueError(f"an input of {options.fraction:g} of full scale gives no code range")
        if options.cycles < 1:
            raise ValueError(f"{options.cycles} cycles leave nothing to count")
        folder, vdd = runfolder.folder_and_supply("Figures of the wake bench from wake.raw.", "wake.raw", rest)
        wake = measure(folder, vdd, options.cycles, options.fraction)
    except (ValueError, OSError) as err:
        print(f"wake_post: {err}", file=sys.stderr)
        return 1

    print(table(wake))
    print()
    for name, value in wake.figures().items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
