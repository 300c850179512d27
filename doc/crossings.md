# Crossing runs

The five locked corners tie the supply to the process (1.62 V at ss, 1.98 V at ff) and the
passives to the transistors. The specification's ranges allow other combinations, so the core's
short bench (`core_vf`: both rings with their headers, restorers, well junctions and estimated
loads, eleven points over full scale) is run once at each crossing that the corners leave out.
`make crossings` runs them through `benches/crossings.toml`, outside CI.

## Results

Extracted core, one `make crossings` of commit ff98c93 (the ring load at 13 um2 a stage). The rows
are those of the specification: nonlinearity at most 0.2% of span, span at least 12 MHz, fastest
ring at most 45 MHz.

| crossing | corner name | nl, % of span | span, MHz | fastest ring, MHz |
|---|---|---|---|---|
| ss, 1.98 V, -40 C, res and cap high | ss_n40C_1v98 | 0.016 | 15.26 | 30.3 |
| ff, 1.62 V, 85 C, res and cap low | ff_085C_1v62 | 0.045 | 17.97 | 33.3 |
| tt, 1.62 V, 27 C | tt_027C_1v62 | 0.025 | 17.87 | 26.8 |
| tt, 1.98 V, 27 C | tt_027C_1v98 | 0.045 | 14.75 | 36.5 |
| ss, 1.62 V, -40 C, res and cap low | ss_n40C_1v62_rclow | 0.013 | 19.83 | 23.9 |
| ss, 1.62 V, 85 C, res and cap low | ss_085C_1v62_rclow | 0.023 | 17.52 | 26.5 |
| ff, 1.98 V, -40 C, res and cap high | ff_n40C_1v98_rchigh | 0.033 | 15.68 | 37.4 |
| ff, 1.98 V, 85 C, res and cap high | ff_085C_1v98_rchigh | 0.038 | 12.48 | 37.8 |

Every crossing meets the three rows. The binding one is ff transistors with high resistors at
1.98 V and 85 C, where the span has 4% of margin. With the earlier 15 um2 load the same crossing
gave 11.26 MHz, under the row, and the load was cut to 13 um2 (design review C1). The fastest
ring of all stays at the locked corner ff, -40 C, 1.98 V with low passives.

## What was not run

The crossings were run before the pin buses moved from metal 3 to metal 4 (design review E4),
which changes the coupling between the rings by about 1.7 fF and the pin nodes' capacitance
slightly; they were not run again on the present drawing.

The crossings were run on the core's bench alone. The supply, wake and staircase benches of the
whole circuit were not run at these combinations, and neither were mismatch samples.
