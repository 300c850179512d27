#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import counts  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402

RAW_FILE = "stall.raw"
# stalled ring, pin at vdd from, released at, next stall or end of run
STALLS = [("B", 600e-9, 900e-9, 1500e-9), ("A", 1500e-9, 1800e-9, 2400e-9)]
REFERENCE = (350e-9, 600e-9)    # both rings at mid-scale before the first stall
STALL_SETTLE = 150e-9           # from the pin edge to the last rising edge a stalled ring may have
START_TOLERANCE = 0.1
SETTLED_TIME = 250e-9           # at the end of each recovery window


class PostError(ValueError):
    pass


def measure(run_dir, vdd):
    plot = periods.read_raw(Path(run_dir) / RAW_FILE)
    time = plot.time
    if time[-1] < STALLS[-1][3] - 1e-9:
        raise PostError(f"the run ends at {counts.ns(time[-1])}, before {counts.ns(STALLS[-1][3])}")
    rises = {ring: [counts.rising_edges(time, plot.vector(name), vdd) for name in names]
             for ring, names in counts.RINGS.items()}
    reference = {ring: counts.ring_frequency(phases, *REFERENCE) for ring, phases in rises.items()}

    results = []
    for stalled, start, release, stop in STALLS:
        late = [periods.inside(edges, start + STALL_SETTLE, release) for edges in rises[stalled]]
        if any(len(edges) for edges in late):
            raise PostError(f"ring {stalled} still runs {counts.ns(STALL_SETTLE)} after its pin "
                            f"reaches vdd, so the run does not test a restart")
        for ring, phases in rises.items():
            after = [periods.inside(edges, release, stop) for edges in phases]
            try:
                settled = counts.ring_frequency(after, stop - SETTLED_TIME, stop)
                restart = counts.start_time(after, reference[ring], START_TOLERANCE) - release
            except periods.MeasureError as err:
                raise PostError(f"ring {ring} after the stall of ring {stalled}: {err}") from None
            shift = 100 * (settled / reference[ring] - 1)
            results.append((stalled, ring, restart, settled, shift))
    return reference, results


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Restart of the rings after a stall, from stall.raw.",
                                                  RAW_FILE, argv)
        reference, results = measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"stall_post: {err}", file=sys.stderr)
        return 1

    for ring, freq in reference.items():
        print(f"ring {ring} before the stalls  {freq / 1e6:10.4f} MHz")
    for stalled, ring, restart, settled, shift in results:
        print(f"ring {stalled} stalled, ring {ring}: back within {START_TOLERANCE:.0%} after "
              f"{restart * 1e9:8.1f} ns, settles at {settled / 1e6:9.4f} MHz ({shift:+.3f}%)")
    print()
    worst = {}
    for stalled, ring, restart, settled, shift in results:
        key = "stalled" if ring == stalled else "other"
        worst[key] = max(worst.get(key, 0.0), restart)
        worst["shift"] = max(worst.get("shift", 0.0), abs(shift))
    print(f"restart_ns = {worst['stalled'] * 1e9:.6g}")
    print(f"other_ring_restart_ns = {worst['other'] * 1e9:.6g}")
    print(f"settled_shift_pct = {worst['shift']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
