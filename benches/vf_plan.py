#!/usr/bin/env python3
import argparse
from dataclasses import dataclass
from pathlib import Path

EN_RISE = 20e-9
CLOCK_CYCLES = 12  # enough for the clock gate to open, after which the clock stays high
CLOCK_PERIOD = 10e-9
CLOCK_EDGE = 0.1e-9
LEAD = 400e-9  # wake-up from power-down ahead of the first step
LEAD_VID = -0.24  # start-up is timed at -0.8 of full scale
SETTLE = 60e-9
WINDOW = 300e-9
RAIL_WINDOW = 200e-9
RAIL_SETTLE = 150e-9  # the input floor closes within about 150 ns at ff
EDGE = 1e-9
COMMON = 0.6
SUPPLY = "vdd"  # a level at the supply, written as {vdd} for the deck to resolve
# The supply steps repeat the steps at +-0.8 of full scale with vdd 30 mV higher at the board.
# That moves fd about 60 times the fit's timestep noise at typical and is under 2% of vdd, so the
# difference stands for the slope. At 1.98 V the step reaches 2.01 V.
SUPPLY_STEP = 0.03
SUPPLY_VIDS = (-0.24, 0.24)

FULL_SCALE = [round(0.06 * k, 9) for k in range(-5, 6)]
NEAR_ZERO = [-10e-3, -2e-3, -1e-3, -0.5e-3, 0.5e-3, 1e-3, 2e-3, 10e-3]
# One pin at a rail with the other at the common mode, each ring at vss first (inp, inn)
RAILS = [(COMMON, 0.0), (0.0, COMMON), (COMMON, SUPPLY), (SUPPLY, COMMON)]


@dataclass(frozen=True)
class Step:
    index: int
    kind: str     # full, near, supply or rail
    vid: object   # volts, None on the rail steps
    inp: object   # volts or SUPPLY
    inn: object
    start: float
    window_start: float
    stop: float
    supply: float = 0.0  # volts added to vdd at the board

    @property
    def label(self):
        if self.kind == "rail":
            return f"inp {_name(self.inp)} inn {_name(self.inn)}"
        if self.kind == "supply":
            return f"{self.vid * 1e3:+.1f} mV vdd{self.supply * 1e3:+g}m"
        return f"{self.vid * 1e3:+.1f} mV"


def _name(level):
    return SUPPLY if level == SUPPLY else f"{level:g}"


def _pins(vid):
    return round(COMMON + vid / 2, 12), round(COMMON - vid / 2, 12)


def steps():
    # The near-zero points sit inside the staircase, so that every step is 60 mV or less.
    levels = [("full", vid) for vid in FULL_SCALE if vid < 0]
    levels += [("near", vid) for vid in NEAR_ZERO if vid < 0]
    levels += [("full", 0.0)]
    levels += [("near", vid) for vid in NEAR_ZERO if vid > 0]
    levels += [("full", vid) for vid in FULL_SCALE if vid > 0]

    # Each supply step follows the step at its input, which is its reference.
    plan = []
    for kind, vid in levels:
        plan.append((kind, vid, *_pins(vid), 0.0))
        if kind == "full" and any(abs(vid - level) < 1e-9 for level in SUPPLY_VIDS):
            plan.append(("supply", vid, *_pins(vid), SUPPLY_STEP))
    plan += [("rail", None, inp, inn, 0.0) for inp, inn in RAILS]

    found, start = [], LEAD
    for index, (kind, vid, inp, inn, supply) in enumerate(plan):
        settle = RAIL_SETTLE if kind == "rail" else SETTLE
        stop = round(start + settle + (RAIL_WINDOW if kind == "rail" else WINDOW), 15)
        found.append(Step(index, kind, vid, inp, inn, start, round(start + settle, 15), stop,
                          supply))
        start = stop
    return found


def stop_time():
    return steps()[-1].stop


# STIMULUS TEXT

def _level(value):
    if value == SUPPLY:
        return "{vdd}"
    if isinstance(value, str):
        return value
    return f"{value:.9g}"


def _supply_level(rise):
    return SUPPLY if rise == 0 else f"{{vdd{rise:+.9g}}}"


def _time(seconds):
    return f"{round(seconds * 1e9, 6):g}n"


def _pwl(name, node, points):
    pairs = [f"{_time(time)} {_level(level)}" for time, level in points]
    lines = [f"{name} {node} 0 PWL({pairs[0]}"]
    for first in range(1, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines[-1] += ")"
    return lines


def _staircase(levels, lead, plan):
    points = [(0.0, lead), (LEAD, lead), (LEAD + EDGE, levels[0])]
    for step, level in zip(plan[1:], levels[1:]):
        points.append((step.start, points[-1][1]))
        points.append((step.start + EDGE, level))
    points.append((plan[-1].stop, points[-1][1]))
    return points


def _clock(stop):
    """A 100 MHz clock that stops high once the clock gate is open, so that every sampler holds
    its master latch shut and loads its restorer with the D pin alone."""
    points = [(0.0, 0.0)]
    for cycle in range(CLOCK_CYCLES):
        start = 2e-9 + cycle * CLOCK_PERIOD
        points += [(start, 0.0), (start + CLOCK_EDGE, SUPPLY),
                   (start + CLOCK_PERIOD / 2, SUPPLY), (start + CLOCK_PERIOD / 2 + CLOCK_EDGE, 0.0)]
    last = 2e-9 + CLOCK_CYCLES * CLOCK_PERIOD
    points += [(last, 0.0), (last + CLOCK_EDGE, SUPPLY), (stop, SUPPLY)]
    return points


def stimulus_text():
    plan = steps()
    lead_inp, lead_inn = _pins(LEAD_VID)
    stop = stop_time()
    lines = [
        "* Written by benches/vf_plan.py at build time",
        f".param vf_stop={stop:.9g}",
    ]
    lines += _pwl("Vinp", "inp_drv", _staircase([step.inp for step in plan], lead_inp, plan))
    lines += _pwl("Vinn", "inn_drv", _staircase([step.inn for step in plan], lead_inn, plan))
    lines += _pwl("Vsup", "board", _staircase([_supply_level(step.supply) for step in plan],
                                              SUPPLY, plan))
    lines += _pwl("Ven", "en_drv", [(0.0, 0.0), (EN_RISE, 0.0), (EN_RISE + 0.1e-9, SUPPLY),
                                    (stop, SUPPLY)])
    lines += _pwl("Vramp", "ramp_drv", [(0.0, 0.0), (stop, SUPPLY)])
    lines += _pwl("Vclk", "clk_drv", _clock(stop))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the V-F bench stimulus.")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(stimulus_text())


if __name__ == "__main__":
    main()
