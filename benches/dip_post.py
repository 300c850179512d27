#!/usr/bin/env python3
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import counts  # noqa: E402
import periods  # noqa: E402
import pulse_post  # noqa: E402

RAW_FILE = "dip.raw"
DIP_MAX = 50e-9         # low time of en, so that the run is the short dip it claims
RUN_MIN = 500e-9        # high time before the dip, so that both rings run when it comes
FMAX = 45e6             # a ring restarted with three edges would run near three times its rate
read_whole_run = counts.read_run


def read_wake(path, vdd, extra=()):
    """The run as the wake bench reads it, from the rising edge of en after the dip."""
    run = read_whole_run(path, vdd, extra)
    rises, falls = run.enable
    if len(rises) != 2 or len(falls) != 1:
        raise periods.MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, "
                                   "the bench needs a run, a dip and a wake")
    if not rises[0] < falls[0] < rises[1] or rises[1] - falls[0] > DIP_MAX:
        raise periods.MeasureError(f"en is low for {counts.ns(rises[1] - falls[0])}, "
                                   f"not a dip of at most {counts.ns(DIP_MAX)}")
    if falls[0] - rises[0] < RUN_MIN:
        raise periods.MeasureError(f"en is high for only {counts.ns(falls[0] - rises[0])} "
                                   "before the dip")
    return dataclasses.replace(run, enable=(rises[1:], np.array([])))


def main(argv=None):
    wake = pulse_post.measure(RAW_FILE, "Wake after a short en dip, from dip.raw.", read_wake,
                              "dip_post", argv)
    if wake is None:
        return 1
    figures = wake.figures()
    figures["fmax_mhz"] = max(wake.settled.values()) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    if max(wake.settled.values()) > FMAX:
        print(f"dip_post: a ring settles at {figures['fmax_mhz']:.2f} MHz, over "
              f"{FMAX / 1e6:g} MHz, so it restarted in a higher mode", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
