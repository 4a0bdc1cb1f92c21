# Fan-out benches FO1 to FO8

Made by `python -m calef report` from build/data/fanout.csv of the run of 2026-12-19 21:14 UTC, `git describe --always --dirty` 3794997-dirty; corner tt (1.8 V, 25 C).
Run: inv_2, nand2_4, every input pin, both edges, FO1 to FO8, netlists extracted, plain, devices, input ramp of the kit grid's middle slew into a shaping stage at the same fan-out. Side state kept (the slowest FO4 average, extracted): inv_2.A {} (its only state); nand2_4.A {B} (its only state); nand2_4.B {A} (its only state).
Not run: cells nor3_1, a22oi_1, o21ai_2, mux2i_1; side states other than the one kept, beyond FO4; OpenSTA on the extracted benches as timed paths (rings stage).

## inv_2 A, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|
| 1 | 43.9 | 28.4 | 36.1 | 4.70 | 4.70 |
| 2 | 65.2 | 42.2 | 53.7 | 9.40 | 9.40 |
| 3 | 86.5 | 59.1 | 72.8 | 14.10 | 14.10 |
| 4 | 108.4 | 76.6 | 92.5 | 18.80 | 18.80 |
| 5 | 130.9 | 94.2 | 112.6 | 23.50 | 23.50 |
| 6 | 154.0 | 111.9 | 132.9 | 28.21 | 28.20 |
| 7 | 177.6 | 129.5 | 153.6 | 32.91 | 32.90 |
| 8 | 201.7 | 147.1 | 174.4 | 37.61 | 37.60 |

## nand2_4 A, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|
| 1 | 55.0 | 40.2 | 47.6 | 9.40 | 9.40 |
| 2 | 79.1 | 58.2 | 68.6 | 18.81 | 18.81 |
| 3 | 104.3 | 78.7 | 91.5 | 28.21 | 28.21 |
| 4 | 131.3 | 100.2 | 115.7 | 37.61 | 37.61 |
| 5 | 160.0 | 122.0 | 141.0 | 47.02 | 47.01 |
| 6 | 189.2 | 144.2 | 166.7 | 56.42 | 56.42 |
| 7 | 218.7 | 166.5 | 192.6 | 65.82 | 65.82 |
| 8 | 248.2 | 188.8 | 218.5 | 75.23 | 75.22 |

## nand2_4 B, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|
| 1 | 65.5 | 44.6 | 55.1 | 9.49 | 9.34 |
| 2 | 90.3 | 63.3 | 76.8 | 18.98 | 18.67 |
| 3 | 116.5 | 82.2 | 99.4 | 28.47 | 28.01 |
| 4 | 144.1 | 101.4 | 122.8 | 37.96 | 37.35 |
| 5 | 173.0 | 120.9 | 146.9 | 47.45 | 46.68 |
| 6 | 202.5 | 140.5 | 171.5 | 56.94 | 56.02 |
| 7 | 232.3 | 160.3 | 196.3 | 66.43 | 65.36 |
| 8 | 262.2 | 180.0 | 221.1 | 75.92 | 74.69 |

## Pre-layout figure at FO4: average delay

Plain: the kit's subcircuit (no junction capacitance); devices: the extracted devices without wiring capacitance. Differences in % of plain; junction + wiring = extracted against plain (the interconnect study, Section IV, Figure 12).

| cell | pin | extracted (ps) | plain (ps) | devices (ps) | extracted vs plain | junction | wiring |
|---|---|---|---|---|---|---|---|
| inv_2 | A | 92.5 | 79.7 | 81.1 | +16.0 % | +1.7 % | +14.3 % |
| nand2_4 | A | 115.7 | 97.7 | 100.4 | +18.5 % | +2.7 % | +15.7 % |
| nand2_4 | B | 122.8 | 100.8 | 104.9 | +21.8 % | +4.1 % | +17.7 % |

The kit median error, from the last `signoff run signoff/calef.toml` (2026-12-19 20:54 UTC): 4.27 % (extracted, tt).
