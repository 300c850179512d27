# isetta-mon

isetta is a hard macro for an optical transceiver chip. It digitises the received-power,
laser-bias and temperature monitor voltages with a pseudo-differential ring-VCO ADC on SKY130,
at 100 MS/s over a 500 kHz band. Between monitoring bursts it sleeps, and it wakes to valid codes
within a microsecond.

Two seven-stage ring oscillators run from opposite input pins. Each stage is a CMOS inverter whose
NMOS source returns to vss through a res_high_po network fed from the input (Topology D of
*Oscillator-based ADCs: an exploration of time-mode analog-to-digital conversion*, Section IV), so
the input sets both the source voltage and part of the current of every stage. The fourteen
phases are restored to full swing and sampled at 100 MHz, and the logic counts the transitions of
each ring per clock and outputs their difference. Even-order terms of the tuning curve cancel in
the difference.

```
inp ─500Ω─ R-net B (7 × R_i, R_s = 7 R_i) ─ ring B (7 inverters) ─┐
inn ─500Ω─ R-net A (7 × R_i, R_s = 7 R_i) ─ ring A (7 inverters) ─┤
            isolation gate in each return to vss                    │ 14 phases
                                                                    ▼
                              level restorers (14) ─► samplers (14 × dfxtp_1) ─► FDC ─► code[3:0], valid
vdd ─ header A ─ vddr_a (clamp, decap)                                   ▲               ▲
vdd ─ header B ─ vddr_b (clamp, decap)          clk ─► first gate ─► dlclkp_1 ──────────┘
en  ─► enable buffers ─► headers, clamps, isolation gates, kick pulse, clock gate, FDC reset
```

## Ports

| port | direction | range | function |
|---|---|---|---|
| `inp`, `inn` | input | 0.45 to 0.75 V | differential input vid = inp − inn, ±0.3 V full scale around 0.6 V, driven through 500 Ω per side |
| `clk` | input | 0 / vdd | 100 MHz sample clock |
| `en` | input | 0 / vdd | high to convert, low for power-down and logic reset, asynchronous to `clk`; must be low while vdd ramps |
| `code[3:0]` | output | 0 / vdd | two's complement, transitions of ring A minus ring B in the last clock |
| `valid` | output | 0 / vdd | high once blanking after `en` has ended |
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply, −40 to 85 °C |

Ring A runs from `inn` and ring B from `inp`, because a Topology-D ring slows as its input
rises. A positive vid speeds ring A and slows ring B, and fd = f_A − f_B.

## Results

All figures come from the schematic netlists, with junction areas and estimated wire loads, in
one `signoff run signoff/isetta.toml` of commit 9aaa71b in a clean clone laid out as CI lays it
(SIGNOFF OPEN, 58 minutes for the specification table on 8 cores). Nothing has been drawn or
extracted yet, and the model does not exist yet. Rows marked *pending* stand in
`signoff/pending`.

| figure | value | limit | corner | view | bench |
|---|---|---|---|---|---|
| differential span | 16.6 MHz (worst 13.9 MHz at ss, 85 C) | at least 12 MHz | every corner | schematic | `vf` |
| nonlinearity, % of span | 0.010% (worst 0.037% at ff, 85 C) | at most 0.2% | every corner | schematic | `vf` |
| nonlinearity under mismatch | 0.015% worst of 8 seeds | at most 0.35% | typical | schematic | `vf` |
| even bow, % of span | 0.0054% worst of 8 seeds | 0.13% (design target) | typical | schematic | `vf` |
| offset at zero input | −0.00007% | within ±0.1% | every corner | schematic | `vf` |
| offset under mismatch, one sigma | 0.42% | none (reported before trim) | typical | schematic | `vf` |
| fastest ring over full scale | 34.5 MHz (52.2 and 52.9 MHz at ff) | at most 45 MHz | every corner | schematic | `vf`, *pending* at ff |
| shortest restored high or low time | 13.0 ns (8.6 and 8.5 ns at ff) | at least 10.3 ns (project row) | every corner | schematic | `vf`, *pending* at ff |
| fastest ring with a pin at a rail | 45.1 MHz (66.1 MHz at ff, −40 C) | 45 MHz (target, not a row) | every corner | schematic | `vf` |
| highest ring low level | 0.65 V (0.69 V at ff, 85 C) | below the restorer threshold (0.98 V at ss, −40 C) | every corner | schematic | `vf` |
| active supply current, mid-scale | 234.8 µA | at most 280 µA | typical | schematic, logic as cells | `supply` |
| power-down supply current | 19.5 nA | at most 100 nA | typical | schematic, logic as cells | `supply` |
| input pin current in power-down | 0.03 nA (worst 9.04 nA at ff, 85 C) | at most 10 nA | every corner | schematic | `supply` |
| wake-up to valid codes | 642.6 ns (worst 768.0 ns at ss, −40 C) | at most 1000 ns | every corner | schematic, logic in co-simulation | `wake` |
| ring start-up | 169.6 ns (worst 246.5 ns at ss, −40 C) | at most 300 ns | every corner | schematic, logic in co-simulation | `wake` |
| count error after wake, +0.8 of full scale | 0% at tt and ss (39% and 55% at ff) | at most 1% | every corner | schematic, logic in co-simulation | `wake`, *pending* at ff |
| count error over the staircase | 0.60% (one count at a window edge) | at most 1% | typical | schematic, logic in co-simulation | `top` |
| unknown outputs after reset | 0 | 0 | none (Icarus) | RTL | `fdc_reset` |
| SNDR, SFDR, model agreement | not built | 46 dB, 56 dB (stretch), 1% | worst, typical, every | model | *pending* |
| logic bench, routing and slack | not built | 0, 0, no negative slack | — | flow | *pending* |

The staircase bench gives these mean codes at typical (`make run`):

| vid | −0.24 V | −0.12 V | 0 | +0.12 V | +0.24 V |
|---|---|---|---|---|---|
| mean code | −0.9425 | −0.4545 | 0.0000 | +0.4545 | +0.9293 |
| ring transitions A − B per cycle | −0.9425 | −0.4646 | 0.0000 | +0.4545 | +0.9293 |

What was not run: the crossing runs at the corners of the specification's ranges, the recorded
runs of a 5 ns `en` pulse and of recovery from a stalled ring, and any layout. The reset test
counts unknown outputs only, so a missing reset on the first synchroniser stage or on the
previous-sample registers does not show in it (blanking hides both), and the logic's own bench
is still to come.

## Using it

Two commands do all the set-up and checking, from the project root:

- `make run` converts a staircase of −0.8, −0.4, 0, +0.4 and +0.8 of full scale at typical
  with the whole circuit (every analog block as transistors, the logic in co-simulation) and
  prints the mean code of each step beside its input.
- `make test` runs what CI runs: the measurement code's tests, then `signoff run` on every
  configuration in `signoff/`, then it prints `signoff/pending`.

`make sim BENCH=vf CORNER=ss_n40C_1v62` runs one bench at one corner while designing.
`make setup` installs the Python packages (numpy, pytest).

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus (`ivlng`),
Icarus Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, the one list of what is not met or not built yet.

## Layout of the project

| folder | holds |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the converter logic |
| `benches/` | ngspice testbenches and their post scripts |
| `tools/` | measurement code, with its tests in `tests/` |
| `flow/` | the synthesis script of the logic |
| `signoff/` | the configuration, the copied locked limits, and `pending` |
| `tests/` | pytest tests, `cases/` written by us, `faults/` planted test bugs |
| `doc/` | the design review table and the failure notes |
