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

RESULTS_TABLE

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
