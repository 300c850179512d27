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
- The phase in periods advances by (f + δf) · Δt, where δf is the frequency noise below.
- The seven restored phases are decoded from the fraction of a period. Phase k is high between
  its rising and falling fractions, which are the ones the transistors put there, interpolated
  in v_pin between the sweep's points. The uneven spacing of the fourteen transitions (design
  review D11) is therefore in the model.
- The clock gate, the samplers and the logic are as in the macro: a two-flop synchroniser of
  `en` on the ungated clock, a latch gate, one register a phase on the gated clock, and the RTL.
- The rings start a fixed 200 ns after `en` rises. The model runs record only words after
  `valid` and 20 more clocks, so this delay does not enter its figures.

## Parameters from the transistors

The bench runs three transistor decks at each corner through the corner's header and netlist,
in its own run folder, so it shares no result with another bench.

| deck | circuit | gives |
|---|---|---|
| `noise.sp` | one stage of the ring (`isetta_stage`) with its network (`isetta_rnet`), input and output held at the trip point; a self-biased copy loaded by the next stage and a restorer; one network leg alone | trip point, node capacitance, current-noise spectrum, the legs' noise against 4kTR |
| `sweep.sp` | the front end (`isetta_front`) with the extracted core, 500 Ω sources and the package estimate; seven steps over full scale, 300 ns windows | each ring's frequency, pin voltage, edge fractions, slew at the trip point |
| `agreement.sp` | the whole circuit (`isetta_top` with the logic as XSPICE gates) at +0.8 of full scale | the mean of 300 words after `valid` |

The polynomial order is the lowest from 1 to 4 whose largest residual over the seven points is
under 0.03% of span, the scatter of a fitted frequency from edge timing. The bench prints the order of each ring and the residual. R_in and V_open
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
These come from the clean-clone CI run of commit cf4d9b7. The model's figures are model figures,
its rings fitted from schematic benches around the extracted core, and every figure that carries
the jitter is an estimate. That run swept eleven points over full scale with orders up to 6 and
ran the transistors to 3.9 µs; later commits sweep seven points with orders up to 4 and stop the
transistor run at 3.75 µs, which still holds the 300 words.

| corner | SNDR | without jitter | SFDR | noise floor | agreement | order A, B | period jitter | flicker corner | in-band fd noise |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 59.0 dB | 59.4 dB | 66.1 dB | −59.9 dBFS | 0.039% | 2, 2 | 5.6 ps | 299 kHz | 2.2 kHz |
| ss, 1.62 V, −40 C | 60.8 dB | 62.0 dB | 65.4 dB | −62.5 dBFS | 0.029% | 2, 2 | 5.0 ps | 91 kHz | 0.6 kHz |
| ss, 1.62 V, 85 C | 59.0 dB | 60.3 dB | 66.5 dB | −60.1 dBFS | 0.002% | 2, 2 | 9.4 ps | 135 kHz | 1.7 kHz |
| ff, 1.98 V, −40 C | 60.9 dB | 61.6 dB | 70.1 dB | −62.2 dBFS | 0.157% | 6, 2 | 3.4 ps | 664 kHz | 3.0 kHz |
| ff, 1.98 V, 85 C | 60.6 dB | 62.8 dB | 69.3 dB | −61.5 dBFS | 0.002% | 2, 2 | 4.3 ps | 383 kHz | 3.1 kHz |

- The worst SNDR, 59.0 dB at typical and at ss and 85 C, is 13 dB over the specification's 46 dB.
  Without jitter the model gives 59.4 to 62.8 dB, so the phase quantiser with the uneven
  transition spacing of design review D11 sets the floor, and the estimated jitter takes at most
  2.2 dB off it.
- The in-band fd noise of both rings, at most 3.1 kHz rms, is inside the plan's 4 kHz budget.
- The stage's trip point lies between 1.11 and 1.50 V and its node between 118 and 125 fF over the
  corners. The res_high_po legs make 1.00 times the noise of 4kTR at every corner.
- The model's mean code at +0.8 of full scale agrees with 300 transistor words within 0.16% of the
  code range. The transistor mean is quantised to 1/300 of a count, 0.15% of the code range.
- The crossed-phases fault reads 11.2 to 11.7% here, because the whole circuit's mean code falls
  to five sevenths while the model's, built from the front end, does not.

The clean-clone CI run of commit ba0fe23, with the seven-point sweep, gave a worst SNDR of
57.8 dB at ss and 85 C (58.8 dB at typical), SFDR 66.9 dB at typical and agreement at most 0.16%.
The SNDR moves by about 1 dB between sweeps, because the fitted tuning curve and edge fractions
move with the timestep noise of the transistor run.
