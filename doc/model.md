# Real-number model

The model carries the figures that need records too long for transistors: SNDR and SFDR of a
coherent sine over 16384 clocks. It is SystemVerilog with real numbers (`model/isetta_model.sv`),
compiled by Verilator together with the converter RTL, so the codes come from the same logic
that is synthesised. The `model` bench (`model/model_bench.py`) fits the model's parameters at
each corner from transistor runs of that corner, runs the model, and compares it with the whole
circuit on one figure.

## Equations

Each ring is a phase accumulator stepped every nanosecond, half a nanosecond off the clock edges.

- The pin sits behind the bench's source resistance and the network's input resistance:
  v_pin = V_open + (v_source − V_open) · R_in / (R_in + 500 Ω). Ring A takes `inn`, ring B `inp`.
- The frequency is a polynomial in the pin voltage, f = Σ c_k (v_pin − 0.6 V)^k.
  The polynomial is fitted inside the input range only, and the model has no input floor, so it
  says nothing of a pin driven beyond the range.
- The phase in periods advances by (f + δf) · Δt, where δf is the frequency noise below.
- The seven restored phases are decoded from the fraction of a period. Phase k is high between
  its rising and falling fractions, which are the ones the transistors put there, interpolated
  in v_pin between the sweep's points. The uneven spacing of the fourteen transitions (design
  review D11) is therefore in the model.
- The clock gate, the samplers and the logic are as in the macro: a two-flop synchroniser of
  `en` on the ungated clock, a latch gate, two banks of one register a phase that take
  alternate edges of the gated clock, and the RTL.
- The rings start a fixed 200 ns after `en` rises. The model runs record only words after
  `valid` and 20 more clocks, so this delay does not enter its figures.
- The sine's phase is zero at the clock edge where the record starts, and the input follows that
  sine from the edge that raised `valid`, so no word of the record counts an input before it.

## Parameters from the transistors

The bench runs three transistor decks at each corner through the corner's header and netlist,
in its own run folder, so it shares no result with another bench.

| deck | circuit | gives |
|---|---|---|
| `noise.sp` | one stage of the ring (`isetta_stage`) with its network (`isetta_rnet`), input and output held at the trip point; a self-biased copy loaded by the next stage and a restorer; one network leg alone | trip point, node capacitance, current-noise spectrum, the legs' noise against 4kTR |
| `sweep.sp` | the front end (`isetta_front`) with the extracted core, 500 Ω sources and the package estimate; seven steps over full scale, 300 ns windows | each ring's frequency, pin voltage, edge fractions, slew at the trip point |
| `agreement.sp` | the whole circuit (`isetta_top` with the logic as XSPICE gates) at +0.8 of full scale, with ngspice's device bypass once the operating point is found | the mean of 300 words after `valid` |

Device bypass, which the other whole-circuit benches use too, takes about 16% off the run and
moves each ring's frequency by about 0.1% against the sweep, which is run without it. In a
scratch run at typical, with bypass set for the operating point as well, the agreement moved
from 0.039% to 0.107% of the code range.

The polynomial order is 3, or 4 where the largest residual of the third order over the seven
points is over 0.03% of span, the scatter of a fitted frequency from edge timing. A second-order
fit, which that rule allowed before, leaves out a cubic term that the whole circuit shows on a
sine (below). The bench prints the order of each ring and the residual. R_in and V_open
come from a straight line of v_pin against v_source.

## Jitter, an estimate

ngspice devices are silent in transient, so the model adds noise that is estimated from `.noise`
of one stage at its trip point. Every figure that depends on it is an estimate.

- The stage's output current noise S_i(f) is read with its output held at the trip point. The
  white level S_w is the median over 10 to 100 MHz. The flicker corner f_c is the median of
  f · (S_i − S_w) / S_w over 1 to 100 kHz.
- A crossing integrates the current noise on the node capacitance C for one stage delay,
  t_d = T/14, so the noise voltage at the trip point is σ_v² = (S_w / 2) · t_d / C², and the
  crossing moves by σ_v over the slew there: σ_t = σ_v / slew.
- The fourteen crossings of a period are taken as independent, seven rising and seven falling
  with their own slews: σ_T² = 7 (σ_t,rise² + σ_t,fall²).
- White period jitter is white frequency noise with the one-sided density S_δf = 2 f0³ σ_T².
  The model adds it as a random phase step of variance (S_δf / 2) · Δt at each step.
- Flicker frequency noise has the density S_δf · f_c / f. The model sums eleven first-order
  sections two a decade apart from 100 Hz, each of variance (ln 10 / 2) · S_δf · f_c, which
  gives a 1/f density within about 1 dB between its end poles.
- Each ring has its own fixed seed.

The same run checks that the kit's res_high_po units make noise: a leg's noise at its source
node is compared with 4kT of its resistance there, and the bench prints the ratio
(`leg_noise_ratio`, 1.0 at typical).

## Figures

| figure | from |
|---|---|
| `sndr_db` | −1 dBFS sine at bin 27 of 16384 (165 kHz), band to 500 kHz, with jitter |
| `sfdr_db` | the same record, largest in-band spur |
| `sndr_nojitter_db` | the same sine without noise |
| `noise_floor_dbfs` | in-band noise without the first five harmonics, against a full-scale sine |
| `agreement_pct` | model's mean code at +0.8 of full scale (4096 words) against the transistors' 300 words, in % of the full-scale code range 14 · span / fs |
| `fd_noise_khz` | in-band rms of fd from both rings' estimated frequency noise |

The spectrum uses a periodic Hann window. The sine takes its bin and one each side, bins 0 and 1
are left out, and the record must be coherent (nothing of the sine two bins away) and whole.
`tools/spectrum.py` holds this measurement, with its tests in `tests/test_spectrum.py`.

## Results
These come from the clean-clone CI run of commit 7d199f4. The model's figures are model figures,
its rings fitted from schematic benches around the extracted core, and every figure that carries
the jitter is an estimate. The transistor run sets device bypass once its operating point is
found, as described above.

| corner | SNDR | without jitter | SFDR | noise floor | agreement | order A, B | period jitter | flicker corner | in-band fd noise |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 58.0 dB | 59.5 dB | 65.1 dB | −59.3 dBFS | 0.107% | 3, 3 | 5.6 ps | 299 kHz | 2.2 kHz |
| ss, 1.62 V, −40 C | 59.2 dB | 61.8 dB | 65.0 dB | −60.3 dBFS | 0.111% | 3, 3 | 5.0 ps | 91 kHz | 0.6 kHz |
| ss, 1.62 V, 85 C | 58.9 dB | 59.4 dB | 66.4 dB | −59.9 dBFS | 0.002% | 3, 3 | 9.4 ps | 135 kHz | 1.7 kHz |
| ff, 1.98 V, −40 C | 59.5 dB | 61.1 dB | 67.5 dB | −61.4 dBFS | 0.023% | 3, 4 | 3.4 ps | 664 kHz | 3.0 kHz |
| ff, 1.98 V, 85 C | 60.0 dB | 61.0 dB | 65.5 dB | −62.2 dBFS | 0.341% | 3, 3 | 4.3 ps | 383 kHz | 3.1 kHz |

- The worst SNDR, 58.0 dB at typical, is 12 dB over the specification's 46 dB. Without jitter
  the model gives 59.4 to 61.8 dB, so the phase quantiser with the uneven transition spacing of
  design review D11 sets the floor, and the estimated jitter takes at most 2.7 dB off it.
- The in-band fd noise of both rings, at most 3.1 kHz rms, is inside the plan's 4 kHz budget.
- The stage's trip point lies between 1.11 and 1.50 V and its node between 118 and 125 fF over the
  corners. The res_high_po legs make 1.00 times the noise of 4kTR at every corner.
- The model's mean code at +0.8 of full scale agrees with 300 transistor words within 0.34% of the
  code range. The transistor mean is quantised to 1/300 of a count, 0.15% of the code range.
- The crossed-phases fault reads 11.3% at typical, because the whole circuit's mean code falls
  to five sevenths while the model's, built from the front end, does not.

The SNDR moves by about 1 dB between sweeps, because the fitted tuning curve and edge fractions
move with the timestep noise of the transistor run.

## Sine against the transistors

The SNDR row is held against the transistors by one coherent sine that fits a whole-circuit run.
`make sine CORNER=...` runs bench `sine` of `benches/recorded.toml` (`benches/sine_bench.py`)
outside CI. In one run folder it fits the model at that corner from its own sweep, runs the model
without noise, and runs the whole circuit (extracted core, the other blocks as schematics, the
package estimate, the logic as XSPICE gates) on the same sine. The sine is −1 dBFS in bin 5 of
4096 clocks (122 kHz), so that its second to fourth harmonics fall in the 20 band bins and eight
bins of noise are left beside them. Each input is an ngspice `SIN` source behind 500 Ω, the step
is capped at 0.2 ns, and the record starts with the word of the gclk edge before the sine's zero
crossing at 1002 ns, as in the model's testbench. Both records go through `tools/spectrum.py`.
The same run also gives:

- the transistors' words against each ring's own transitions per clock (`counts.tally`);
- each ring's phase, one cycle a rising edge of its first phase, against the phase that the
  model's tuning curve accumulates at that ring's simulated pin voltage, fitted to an offset and
  the first four harmonics of the input (`tools/tracking.py`), and the part of what is left that
  follows the other ring's phase;
- sixteen consecutive 4096-word records of the model on the same sine, because a record this
  short scatters by several dB with the rings' phases at its start.

A whole-circuit run takes 330,000 to 340,000 timepoints and about 80 CPU minutes on a loaded
machine.

### Results

These come from `signoff sim benches/recorded.toml sine` of commit 513ea29 at tt, 1.80 V, 27 C
and at ss, 1.62 V, 85 C, read again with `--reuse` at commit a6e7f7e, which fits the model from
the same sweep with the third-order rule and the continuous sine. Transistor figures are
extracted core with schematic blocks, model figures are model, and there is no device noise in
either.

| figure | tt, transistors | tt, model | tt, model over 16 records | ss 85 C, transistors | ss 85 C, model | ss 85 C, model over 16 records |
|---|---|---|---|---|---|---|
| SNDR | 58.4 dB | 60.3 dB | 55.5 to 64.3 dB, median 59.4 dB | 61.6 dB | 58.4 dB | 57.7 to 61.8 dB, median 59.7 dB |
| SFDR | 62.6 dB | 62.7 dB | | 63.4 dB | 60.3 dB | |
| HD2 | −68.1 dBc | −71.6 dBc | median −68.9 dBc | −74.4 dBc | −67.6 dBc | median −68.7 dBc |
| HD3 | −66.6 dBc | −62.7 dBc | median −63.4 dBc | −63.4 dBc | −60.3 dBc | median −67.7 dBc |
| HD4 | −61.2 dBc | −60.9 dBc | | −63.6 dBc | −69.2 dBc | |
| bins 0 and 1 | −74.8 dBc | −65.8 dBc | median −74.8 dBc | −78.7 dBc | −80.2 dBc | median −81.3 dBc |
| bins 2 and 3 | −72.9 dBc | −84.5 dBc | median −85.2 dBc | −92.1 dBc | −86.0 dBc | median −85.4 dBc |
| noise bins 7, 8, 12, 13, 17, 18 | −61.0 dBc | −71.8 dBc | median −68.9 dBc | −71.8 dBc | −66.1 dBc | median −64.5 dBc |
| SNDR of the rings' own transitions per clock | 57.1 dB | | | 62.3 dB | | |

| figure | tt | ss 85 C |
|---|---|---|
| count error of the transistor words | 0 of 4096 clocks | 0 of 4096 clocks |
| fundamental, transistors against model | +0.008 dB | +0.004 dB |
| ring offset against the model, A and B | +0.025%, +0.031% of span | −0.002%, +0.000% of span |
| ring gain error, A and B | +0.10%, +0.10% | +0.05%, +0.05% |
| fd error at the second harmonic, of the fd swing | −79.7 dB | −93.8 dB |
| fd error at the third harmonic, of the fd swing | −85.3 dB (−68.8 dB with the second-order fit) | −99.1 dB (−74.0 dB with it) |
| fd phase left after the fit, as code error in the noise bins | −70.9 dBc | −96.3 dBc |
| share of each ring's leftover phase that follows the other ring | 2.0%, 1.6% | 1.9%, 1.4% |
| pin against the model's static network | −0.001 dB, 0.005 degrees | 0.000 dB, 0.008 degrees |

- The transistors lie inside the model's spread at both corners, 1.0 dB under its median at
  typical and 1.9 dB over it at ss and 85 C. Against the model's record that starts where the
  transistors' does, they are 1.9 dB worse at typical and 3.2 dB better at ss and 85 C. No
  difference of more than 2 dB from the model's median was found.
- The rings follow the model's tuning curves closely. Each ring lags the model by 1.3 ns at
  typical and 2.3 ns at ss and 85 C, a delay that costs no SNDR. The pins follow the model's
  static network, and neither the other ring (ring pulling) nor the rings' supply through the
  package leaves a measurable part in the phase.
- The one systematic difference was a cubic term of the tuning curve that the second-order fit
  left out. It put a third harmonic 68.8 dB under the fd swing at typical (74.0 dB at ss and
  85 C), which would take about 0.5 dB from a 59 dB SNDR. The fit now starts at the third order,
  after which the fd error at every harmonic is about 80 dB or more under the fd swing.
- The samplers count every transition (count error zero). The SNDR of the rings' own
  transitions per clock differs from that of the words by 1.3 and 0.7 dB, because a transition
  within the samplers' aperture of a clock edge falls on either side of it. That moves
  quantisation error between adjacent words and is scatter of the same kind.
- What is left between the records is the quantisation pattern, which is set by the rings'
  phases at the record's start and by the fourteen edge fractions. At typical the transistors
  carry 7 dB more than the model's median in the noise bins, of which their phase error against
  the model explains only −70.9 dBc. Whether the edge fractions (fitted over 300 ns windows and
  interpolated between seven points) or the start phases set this was not separated, since one
  4096-clock record cannot do it.
- The model's slow component in bins 0 and 1 was its testbench. The sine's phase was set at the
  record's first word, so the first words counted the input before a phase jump (the first word
  read −2 at typical, −58 dBc in bin 0). The sine is now continuous from the edge that raises
  `valid`, and bins 0 and 1 lie within the −85 to −66 dBc of the model's sixteen records at
  typical, a spread that comes from the quantisation pattern's slow part.

With both changes (commit a6e7f7e) `signoff sim signoff/isetta.toml model` gives, with jitter:

| corner | SNDR | without jitter | SFDR | agreement | order A, B |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 58.2 dB | 60.6 dB | 65.8 dB | 0.039% | 3, 3 |
| ss, 1.62 V, 85 C | 59.0 dB | 60.3 dB | 67.1 dB | 0.002% | 3, 3 |

The SNDR row keeps its margin in the model over the specification's 46 dB (57.8 dB at worst in
the clean-clone CI run of ba0fe23). The transistors' records lie 1.9 dB under to 3.2 dB over the
model's record with the same start, and inside the spread of the model's own records, so no
separate allowance for the model is carried in that margin. One 4096-clock record is expected
to differ from another by up to about 3 dB from the quantisation pattern alone.
