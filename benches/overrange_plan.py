#!/usr/bin/env python3
import argparse
from dataclasses import dataclass
from pathlib import Path

from top_plan import _pwl, _time  # the same PWL text as the staircase bench

EN_RISE = 50e-9
EN_EDGE = 100e-12
EDGE = 1e-9
COMMON = 0.6
# One pin moves out from the edge of the range to vss with the other at the common mode: inn on
# the positive side, inp on the negative side. Each side is a run of its own.
LEVELS = [0.45, 0.3, 0.15, 0.0]
SIDES = ("positive", "negative")
FIRST_LENGTH = 0.95e-6  # covers wake-up, valid near 0.7 us, then about 25 cycles
LENGTH = 0.5e-6  # a ring held at the floor near 44 MHz leaves few quiet clock edges
SETTLE = 100e-9         # from a step's start to its count window
TAIL = 20e-9            # after the last step, so that its last words are read inside the run
MIN_CYCLES = 10


@dataclass(frozen=True)
class Step:
    index: int
    side: str     # positive (inn moves) or negative (inp moves)
    inp: float
    inn: float
    start: float
    stop: float

    @property
    def pin(self):
        return self.inn if self.side == "positive" else self.inp

    @property
    def from_valid(self):
        """The first step counts from valid, not from a fixed time."""
        return self.index == 0

    @property
    def window_start(self):
        return None if self.from_valid else self.start + SETTLE


def steps(side="positive"):
    if side not in SIDES:
        raise ValueError(f"no side {side!r}, only {' or '.join(SIDES)}")
    if side == "positive":
        pins = [(COMMON, level) for level in LEVELS]
    else:
        pins = [(level, COMMON) for level in LEVELS]
    plan = []
    for index, (inp, inn) in enumerate(pins):
        start = 0.0 if index == 0 else FIRST_LENGTH + (index - 1) * LENGTH
        stop = FIRST_LENGTH + index * LENGTH
        plan.append(Step(index, side, inp, inn, round(start, 15), round(stop, 15)))
    return plan


def stop_time(side="positive"):
    return steps(side)[-1].stop + TAIL


# STIMULUS TEXT

def _staircase(levels, plan, stop):
    points = [(0.0, levels[0])]
    for step, level in zip(plan[1:], levels[1:]):
        points.append((step.start, points[-1][1]))
        points.append((step.start + EDGE, level))
    points.append((stop, points[-1][1]))
    return [(time, f"{level:.9g}") for time, level in points]


def stimulus_text(side="positive"):
    plan, stop = steps(side), stop_time(side)
    enable = [(0.0, "0"), (EN_RISE, "0"), (EN_RISE + EN_EDGE, "{vdd}"), (stop, "{vdd}")]
    lines = [
        f"* Written by benches/overrange_plan.py at build time, {side} side",
        f".param overrange_stop={stop:.9g}",
    ]
    lines += _pwl("Vinp", "inp_drv", _staircase([step.inp for step in plan], plan, stop))
    lines += _pwl("Vinn", "inn_drv", _staircase([step.inn for step in plan], plan, stop))
    lines += _pwl("Ven", "en_drv", enable)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the over-range bench stimulus.")
    parser.add_argument("out", type=Path)
    parser.add_argument("--side", choices=SIDES, default="positive")
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(stimulus_text(args.side))


if __name__ == "__main__":
    main()
