# Recorded runs

Four cases of mode change are not covered by any sign-off row, so we run them as whole-circuit
benches and record the results here. The first is a 5 ns `en` pulse followed by a normal wake.
The second is a ring stalled by its pin at vdd and released to mid-scale. The kick fires only
when `en` rises, so a stalled ring has to restart on its own. The third is a 20 ns dip of `en`
while both rings run. The fourth is the pin current after `en` falls, while the rails run down
into their ties.

`make pulse CORNER=...`, `make stall CORNER=...`, `make dip CORNER=...` and
`make rundown CORNER=...` run one case at one corner, and `make recorded` runs all four at
typical, ss at -40 C and ff at 85 C. The figures below are from `signoff sim benches/recorded.toml`
of each case at each of those corners, and of `rundown` at ss and 85 C as well, on commit
ffd0eac, which has the stacked headers with their rail ties and the logic without its clock
tree. The core is extracted (capacitance only), the other blocks are schematics with estimated
wire loads, and vdd comes through the package and grid estimate of the whole-circuit benches. In
`pulse` and `dip` the logic runs as XSPICE gates with the step capped at 0.2 ns, as in the wake
bench.

## Short enable pulse

The `pulse` bench holds the input at +0.8 of full scale (`inp` 0.72 V, `inn` 0.48 V) as the wake
bench does. `en` is high from 20 to 25 ns, low until 520 ns, and then high to the end of the run
at 3.3 µs. The pulse turns the headers on for 5 ns and starts the kick, and its falling edge
ties the rails to their pins and empties the kick delay again, so the wake that follows must
look like a wake from a long power-down.

The post script uses the wake bench's measurement from the second rising edge of `en`. It fails
the run if `en` does not show exactly one short pulse before the wake.

| corner | ring start-up | wake to valid codes | count error | code range | run |
|---|---|---|---|---|---|
| tt_027C_1v80 | 174.2 ns | 642.7 ns | 0% | 2.27 counts | `pulse`, extracted core |
| ss_n40C_1v62 | 245.7 ns | 642.9 ns | 0% | 2.37 counts | `pulse`, extracted core |
| ff_085C_1v98 | 132.9 ns | 642.6 ns | 0% | 1.96 counts | `pulse`, extracted core |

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
| tt_027C_1v80 | 41.1 ns | 37.6 ns | 0.073% | `stall`, extracted core |
| ss_n40C_1v62 | 72.8 ns | 62.0 ns | 0.025% | `stall`, extracted core |
| ff_085C_1v98 | 32.2 ns | 28.5 ns | 0.123% | `stall`, extracted core |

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
| tt_027C_1v80 | 174.2 ns | 642.7 ns | 0% | 2.27 counts | 31.1 MHz | `dip`, extracted core |
| ss_n40C_1v62 | 247.8 ns | 643.0 ns | 0% | 2.37 counts | 19.6 MHz | `dip`, extracted core |
| ff_085C_1v98 | 132.9 ns | 642.6 ns | 0% | 1.96 counts | 41.9 MHz | `dip`, extracted core |

The start-up after the dip equals the start-up of a wake from a long power-down within 3 ns, so
the 20 ns dip stops both rings and they restart in their fundamental mode.

## Pin current after en falls

The `rundown` bench holds `inp` at 0.75 V and `inn` at 0.45 V, the two ends of the input range,
so that one run shows both. `en` is high from 20 to 720 ns, and the run ends 8 µs after `en`
falls. The post script averages each pin's current over whole clock periods, because the running
clock couples into the pins at every edge, and gives the time from `en` falling until every
later period's mean stays under the specification's 10 nA and under 5 nA, the charge that left
each pin, and the mean over the last 0.5 µs.

| corner | pin | under 10 nA after | under 5 nA after | charge out | last 0.5 µs | run |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | `inp` at 0.75 V | 2.14 µs | 3.92 µs | 2.89 pC | 2.36 nA | `rundown`, extracted core |
| tt_027C_1v80 | `inn` at 0.45 V | 1.96 µs | 3.60 µs | 3.74 pC | 2.13 nA | `rundown`, extracted core |
| ss_n40C_1v62 | `inp` at 0.75 V | 1.30 µs | 2.42 µs | 2.13 pC | 1.55 nA | `rundown`, extracted core |
| ss_n40C_1v62 | `inn` at 0.45 V | 1.78 µs | 3.39 µs | 2.99 pC | 2.09 nA | `rundown`, extracted core |
| ss_085C_1v62 | `inp` at 0.75 V | 1.77 µs | 3.27 µs | 2.28 pC | 2.12 nA | `rundown`, extracted core |
| ss_085C_1v62 | `inn` at 0.45 V | 1.57 µs | 2.94 µs | 3.20 pC | 1.86 nA | `rundown`, extracted core |
| ff_085C_1v98 | `inp` at 0.75 V | 2.48 µs | 3.70 µs | 3.59 pC | 0.71 nA | `rundown`, extracted core |
| ff_085C_1v98 | `inn` at 0.45 V | 1.66 µs | 2.65 µs | 4.46 pC | 0.66 nA | `rundown`, extracted core |

The rails reach their pins within about 0.5 µs. What follows is the drain of the stage outputs
that were high when the rings stopped, stranded near 0.85 V behind PMOS devices in weak
inversion, and it still leaves 0.7 to 2.4 nA after 8 µs. The resting state that the `iin_pd` row
judges, from a converged operating point, draws 0.013 nA at typical, 0.15 nA at ff and 85 C and
2.56 nA at ff and -40 C in the clean-clone run of 8763e23.

## Failures

None of the runs above failed. An earlier `pulse` run at typical, with the logic co-simulated in
Icarus and a 0.5 ns step cap, read a count error of 0.56%. The cause was a sampler latch flipped
by a long time step, described in the failure notes, and not the short pulse.
