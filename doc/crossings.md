# Crossing runs

The five locked corners tie the supply to the process (1.62 V at ss, 1.98 V at ff) and the
passives to the transistors. The specification's ranges allow other combinations, so the core's
short bench (`core_vf`: both rings with their headers, restorers, well junctions and estimated
loads, eleven points over full scale) is run once at each crossing that the corners leave out.
`make crossings` runs them through `benches/crossings.toml`, outside CI.

## Results

Extracted core, the eight runs that `make crossings` makes, on commit ffcfae0 (the ring load at 13 um2 a
stage, the pin buses on metal 4). The rows are those of the specification: nonlinearity at most
0.2% of span, span at least 12 MHz, fastest ring at most 45 MHz.

| crossing | corner name | nl, % of span | span, MHz | fastest ring, MHz |
|---|---|---|---|---|
| ss, 1.98 V, -40 C, res and cap high | ss_n40C_1v98 | 0.028 | 15.26 | 30.3 |
| ff, 1.62 V, 85 C, res and cap low | ff_085C_1v62 | 0.047 | 17.97 | 33.3 |
| tt, 1.62 V, 27 C | tt_027C_1v62 | 0.023 | 17.87 | 26.8 |
| tt, 1.98 V, 27 C | tt_027C_1v98 | 0.032 | 14.75 | 36.5 |
| ss, 1.62 V, -40 C, res and cap low | ss_n40C_1v62_rclow | 0.012 | 19.83 | 23.9 |
| ss, 1.62 V, 85 C, res and cap low | ss_085C_1v62_rclow | 0.022 | 17.51 | 26.5 |
| ff, 1.98 V, -40 C, res and cap high | ff_n40C_1v98_rchigh | 0.028 | 15.67 | 37.4 |
| ff, 1.98 V, 85 C, res and cap high | ff_085C_1v98_rchigh | 0.038 | 12.48 | 37.8 |

Every crossing meets the three rows. The binding one is ff transistors with high resistors at
1.98 V and 85 C, where the span has 4% of margin. With the earlier 15 um2 load the same crossing
gave 11.26 MHz, under the row, and the load was cut to 13 um2 (design review C1). The fastest
ring of all stays at the locked corner ff, -40 C, 1.98 V with low passives.

## What was not run

The crossings were run on the core's bench alone. The supply, wake and staircase benches of the
whole circuit were not run at these combinations, and neither were mismatch samples.
