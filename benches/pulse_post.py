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


def measure(raw_file, description, reader, tag, argv=None):
    """The wake bench's measurement of raw_file, with en's edges as the reader leaves them."""
    counts.read_run = reader
    wake_post.RAW_FILE = raw_file
    try:
        folder, vdd = runfolder.folder_and_supply(description, raw_file, argv)
        wake = wake_post.measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"{tag}: {err}", file=sys.stderr)
        return None
    print(wake_post.table(wake))
    print()
    return wake


def main(argv=None):
    wake = measure(RAW_FILE, "Wake after a short en pulse, from pulse.raw.", read_wake,
                   "pulse_post", argv)
    if wake is None:
        return 1
    for name, value in wake.figures().items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
