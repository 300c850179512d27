#!/usr/bin/env python3
import argparse
from dataclasses import dataclass
from pathlib import Path

EDGE = 0.2e-9         # control and input edges
CONTROL_RISE = 2e-9   # en rises: sleep falls, iso and kick rise
KICK_END = 60e-9      # the rails are up within about 20 ns at typical
LEAD = 150e-9         # first step starts here
SETTLE = 40e-9
WINDOW = 300e-9
COMMON = 0.6
POINTS = [round(-0.3 + 0.06 * k, 9) for k in range(11)]
SUPPLY = "vdd"


@dataclass(frozen=True)
class Step:
    index: int
    vid: float
    start: float
    window_start: float
    stop: float


def steps():
    length = SETTLE + WINDOW
    return [Step(index, vid, LEAD + index * length, LEAD + index * length + SETTLE,
                 LEAD + (index + 1) * length)
            for index, vid in enumerate(POINTS)]


def stop_time():
    return steps()[-1].stop


# STIMULUS TEXT

def _time(seconds):
    return f"{round(seconds * 1e9, 6):g}n"


def _level(value):
    return "{vdd}" if value == SUPPLY else f"{value:.9g}"


def _pwl(name, node, points):
    pairs = [f"{_time(time)} {_level(level)}" for time, level in points]
    lines = [f"{name} {node} 0 PWL({pairs[0]}"]
    for first in range(1, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines[-1] += ")"
    return lines


def _staircase(levels):
    plan = steps()
    points = [(0.0, levels[0])]
    for step, level in zip(plan[1:], levels[1:]):
        points.append((step.start, points[-1][1]))
        points.append((step.start + EDGE, level))
    points.append((plan[-1].stop, points[-1][1]))
    return points


def _edge(start, high_after):
    low, high = (0.0, SUPPLY) if high_after else (SUPPLY, 0.0)
    return [(0.0, low), (start, low), (start + EDGE, high)]


def stimulus_text():
    plan = steps()
    stop = stop_time()
    lines = [
        "* Written by benches/core_vf_plan.py at build time",
        f".param vf_stop={stop:.9g}",
    ]
    lines += _pwl("Vinp", "inp_drv", _staircase([round(COMMON + step.vid / 2, 12) for step in plan]))
    lines += _pwl("Vinn", "inn_drv", _staircase([round(COMMON - step.vid / 2, 12) for step in plan]))
    lines += _pwl("Vsleep", "sleep_drv", _edge(CONTROL_RISE, False) + [(stop, 0.0)])
    lines += _pwl("Viso", "iso_drv", _edge(CONTROL_RISE, True) + [(stop, SUPPLY)])
    lines += _pwl("Vkick", "kick_drv", _edge(CONTROL_RISE, True)
                  + [(KICK_END, SUPPLY), (KICK_END + EDGE, 0.0), (stop, 0.0)])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the core V-F bench stimulus.")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(stimulus_text())


if __name__ == "__main__":
    main()
