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
| `sweep.sp` | the front end (`isetta_front`) with the extracted core, 500 Ω sources and the package estimate; eleven steps over full scale, 300 ns windows | each ring's frequency, pin voltage, edge fractions, slew at the trip point |
| `agreement.sp` | the whole circuit (`isetta_top` with the logic as XSPICE gates) at +0.8 of full scale | the mean of 300 words after `valid` |

The polynomial order is the lowest from 1 to 6 whose largest residual over the eleven points is
under 0.01% of span. The bench prints the order of each ring and the residual. R_in and V_open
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
