# Recorded runs

Two start-up cases are not covered by any sign-off row, so we run them as whole-circuit benches
and record the results here. The first is a 5 ns `en` pulse followed by a normal wake. The second
is a ring stalled by its pin at vdd and released to mid-scale. The kick fires only when `en`
rises, so a stalled ring has to restart on its own.

`make pulse CORNER=...` and `make stall CORNER=...` run one case at one corner, and
`make recorded` runs both at typical, ss at -40 C and ff at -40 C. Every figure below is from
`make pulse stall` at each of those corners on commit 4c21c98, with the core extracted (capacitance only) and the other blocks
as schematics with estimated wire loads. In `pulse` the logic runs as XSPICE gates with the step
capped at 0.2 ns, as in the wake bench.

## Short enable pulse

The `pulse` bench holds the input at +0.8 of full scale (`inp` 0.72 V, `inn` 0.48 V) as the wake
bench does. `en` is high from 20 to 25 ns, low until 520 ns, and then high to the end of the run
at 3.3 µs. The pulse turns the headers on for 5 ns and starts the kick, and its falling edge
clamps the rails and empties the kick delay again, so the wake that follows must look like a wake
from a long power-down.

The post script uses the wake bench's measurement from the second rising edge of `en`. It fails
the run if `en` does not show exactly one short pulse before the wake.

| corner | ring start-up | wake to valid codes | count error | code range | run |
|---|---|---|---|---|---|
| tt_027C_1v80 | 174.2 ns | 642.7 ns | 0% | 2.28 counts | `pulse`, extracted core |
| ss_n40C_1v62 | 245.4 ns | 642.9 ns | 0% | 2.37 counts | `pulse`, extracted core |
| ff_n40C_1v98 | 128.2 ns | 642.5 ns | 0% | 2.50 counts | `pulse`, extracted core |

The limits are those of the wake bench (start-up at most 300 ns, wake at most 1000 ns, count
error at most 1%, code range at least 1.68 counts).

## Stalled ring

The `stall` bench starts both rings at mid-scale (both pins at 0.6 V). From 600 to 900 ns `inp`
is at vdd and `inn` at vss, which stalls ring B and runs ring A at its fastest. Both pins then
return to 0.6 V. From 1500 to 1800 ns the pins are swapped, which stalls ring A. The run ends at
2.4 µs.

The post script first checks that the stalled ring has no rising edge from 150 ns after its pin
reaches vdd until the release, and fails the run if it still runs. It then takes each ring's
frequency before the first stall as the reference, and gives the time from each release until
every period of every phase lies within 10% of that reference (`restart_ns` for the stalled ring,
`other_ring_restart_ns` for the other one). The shift of the settled frequency against the
reference is printed as `settled_shift_pct`.

| corner | stalled ring back within 10% | other ring back within 10% | settled shift | run |
|---|---|---|---|---|
| tt_027C_1v80 | 41.1 ns | 37.4 ns | 0.047% | `stall`, extracted core |
| ss_n40C_1v62 | 72.6 ns | 61.6 ns | 0.026% | `stall`, extracted core |
| ff_n40C_1v98 | 29.8 ns | 28.4 ns | 0.094% | `stall`, extracted core |

Both rings restart within 75 ns of the release at all three corners, in their
fundamental mode (a third-harmonic start would run near three times the reference). A stalled
ring has every node at about the same voltage, and no noise source is needed to leave that state.
Stage 1 differs from the others by the kick device's drain, which is the likely reason the
symmetric state does not hold, but we have not isolated it. No restart path has been added.

## Failures

None of the runs above failed. An earlier `pulse` run at typical, with the logic co-simulated in
Icarus and a 0.5 ns step cap, read a count error of 0.56%. The cause was a sampler latch flipped
by a long time step, described in the failure notes, and not the short pulse.
