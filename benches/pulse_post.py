#!/usr/bin/env python3
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import counts  # noqa: E402
import periods  # noqa: E402
import runfolder  # noqa: E402
import wake_post  # noqa: E402

RAW_FILE = "pulse.raw"
PULSE_MAX = 10e-9       # the first high time of en, so that the run is the short pulse it claims
read_whole_run = counts.read_run


def read_wake(path, vdd, extra=()):
    """The run as the wake bench reads it, from the second rising edge of en on."""
    run = read_whole_run(path, vdd, extra)
    rises, falls = run.enable
    if len(rises) != 2 or len(falls) != 1:
        raise periods.MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, "
                                   "the bench needs a pulse and then a wake")
    if not rises[0] < falls[0] < rises[1] or falls[0] - rises[0] > PULSE_MAX:
        raise periods.MeasureError(f"en is high for {counts.ns(falls[0] - rises[0])} at first, "
                                   f"not a pulse of at most {counts.ns(PULSE_MAX)}")
    return dataclasses.replace(run, enable=(rises[1:], np.array([])))


def main(argv=None):
    # The wake bench's measurement, with the pulse dropped from the en edges it reads.
    counts.read_run = read_wake
    wake_post.RAW_FILE = RAW_FILE
    try:
        folder, vdd = runfolder.folder_and_supply("Wake after a short en pulse, from pulse.raw.",
                                                  RAW_FILE, argv)
        wake = wake_post.measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"pulse_post: {err}", file=sys.stderr)
        return 1

    print(wake_post.table(wake))
    print()
    for name, value in wake.figures().items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
