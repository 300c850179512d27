#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import periods  # noqa: E402
import runfolder  # noqa: E402

RAW_FILE = "rundown.raw"
BOUNDS = {"row": 10e-9, "aim": 5e-9}   # the specification's pin-current limit, and half of it
CLOCK_PERIOD = 10e-9      # the running clock couples into the pins at every edge
TAIL = 0.5e-6             # last part of the run, whose mean is the resting pin current
PINS = {"inp": "i(vinp)", "inn": "i(vinn)"}


def measure(folder, vdd):
    raw = periods.read_raw(Path(folder) / RAW_FILE)
    time = raw.time
    enable = raw.vector("v(en)")
    rises, falls = periods.edges(time, enable, vdd / 2, 0.2 * vdd)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise periods.MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, "
                                   "the bench needs one run and then power-down")
    fall = falls[0]
    if time[-1] - fall < 2 * TAIL:
        raise periods.MeasureError(f"the run ends {(time[-1] - fall) * 1e9:.1f} ns after en "
                                   "falls, too soon to see the pins at rest")
    figures = {}
    for pin, vector in PINS.items():
        # the source's current is positive into its plus node, so charge out of the pin is
        # positive
        current = raw.vector(vector)
        stops, means = periods.period_means(time, current, fall, CLOCK_PERIOD)
        for name, bound in BOUNDS.items():
            figures[f"{pin}_{name}_ns"] = (periods.time_within(stops, means, bound) - fall) * 1e9
        figures[f"{pin}_charge_pc"] = periods.charge(time, current, fall, time[-1]) * 1e12
        figures[f"{pin}_tail_na"] = abs(periods.charge(time, current, time[-1] - TAIL,
                                                       time[-1])) / TAIL * 1e9
    return figures


def main(argv=None):
    try:
        folder, vdd = runfolder.folder_and_supply("Pin currents after en falls, from rundown.raw.",
                                                  RAW_FILE, argv)
        figures = measure(folder, vdd)
    except (ValueError, OSError) as err:
        print(f"rundown_post: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
