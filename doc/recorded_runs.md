# Recorded runs

Three start-up cases are not covered by any sign-off row, so we run them as whole-circuit benches
and record the results here. The first is a 5 ns `en` pulse followed by a normal wake. The second
is a ring stalled by its pin at vdd and released to mid-scale. The kick fires only when `en`
rises, so a stalled ring has to restart on its own. The third is a 20 ns dip of `en` while both
rings run.

`make pulse CORNER=...`, `make stall CORNER=...` and `make dip CORNER=...` run one case at one
corner, and `make recorded` runs all three at typical, ss at -40 C and ff at -40 C. The `pulse`
and `stall` figures below are from `make pulse stall` at each of those corners on commit 4c21c98,
with the core extracted (capacitance only) and the other blocks as schematics with estimated
wire loads. In `pulse` and `dip` the logic runs as XSPICE gates with the step capped at 0.2 ns,
as in the wake bench. All three ran with an ideal supply. Their decks have since been fed
through the package and grid estimate of the whole-circuit benches and the logic now gates
`code` with `valid`, and the runs were not repeated after either change.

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

## Enable dip

The `dip` bench holds the input at +0.8 of full scale, raises `en` at 20 ns, drops it at 1000 ns
for 20 ns while both rings run, and runs to 3.8 µs. The dip asserts the kick delay's reset, so
the kick fires again when `en` returns. If a ring were still running then, the kick could add two
edges and leave it in a three-edge mode near three times its frequency (design review E5). The
post script reads the run as the wake bench does from the rising edge after the dip, fails it if
the dip is longer than 50 ns or comes less than 500 ns after the first rise, and fails it if
either ring then settles above 45 MHz.

| corner | ring start-up after the dip | wake to valid codes | count error | code range | fastest settled ring | run |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 174.2 ns | 642.7 ns | 0% | 2.28 counts | 31.1 MHz | `dip`, extracted core |
| ss_n40C_1v62 | 247.7 ns | 761.1 ns | 0% | 2.38 counts | 19.6 MHz | `dip`, extracted core |
| ff_n40C_1v98 | 128.2 ns | 642.5 ns | 0% | 2.50 counts | 42.1 MHz | `dip`, extracted core |

These come from `make dip` at each corner on commit cb7b4d2. The start-up after the dip equals
the start-up of a wake from a long power-down within 3 ns, so the 20 ns dip stops both rings and
they restart in their fundamental mode. The hot corners were not run.

## Failures

None of the runs above failed. An earlier `pulse` run at typical, with the logic co-simulated in
Icarus and a 0.5 ns step cap, read a count error of 0.56%. The cause was a sampler latch flipped
by a long time step, described in the failure notes, and not the short pulse.
