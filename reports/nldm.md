# NLDM grids and direct runs between points

Made by `python -m calef report` from build/data/nldm/CELL.csv of the run of 2026-12-20 13:19 UTC, reported with the sources at commit ba40c7a, cells inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2, mux2i_1, extracted netlists, corner tt.
Each table starts at the kit's index and gains rows and columns where a direct run at a
grid cell's centre misses the bilinear reading by more than half the arc bound
(max(5 % of the run, 2 ps)). Error: the worst centre run against the written table, in units of that bound (1.0 is the bound).
Each entry of a table is the slowest side state that ran there. On the kit's own grid every
state runs; added points and centre runs take the state slowest over the kit grid, and every
state also runs at a fixed sample of centres to confirm that choice. The states column gives
the number of entries each state supplied.

| cell | arc | table | grid | states (entries) | centre runs | worst error | at slew (ns), load (pF) | table / run (ps) |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A -> Y | cell_fall | 14x18 | no side input (its only state) | 289 | 0.35 | 0.9692, 0.167 | 619.62 / 630.56 |
| inv_2 | A -> Y | fall_transition | 14x18 | no side input (its only state) | 289 | 0.36 | 0.03809, 0.01074 | 28.52 / 27.81 |
| inv_2 | A -> Y | cell_rise | 11x12 | no side input (its only state) | 124 | 0.35 | 0.8631, 0.05657 | 607.49 / 618.46 |
| inv_2 | A -> Y | rise_transition | 11x12 | no side input (its only state) | 124 | 0.39 | 0.03809, 0.002197 | 23.66 / 22.87 |
| nand2_4 | A -> Y | cell_fall | 13x18 | B (its only state) | 270 | 0.38 | 1.394, 0.257 | 799.20 / 814.87 |
| nand2_4 | A -> Y | fall_transition | 13x18 | B (its only state) | 270 | 0.38 | 0.03809, 0.009292 | 29.46 / 28.69 |
| nand2_4 | A -> Y | cell_rise | 11x12 | B (its only state) | 124 | 0.40 | 0.8631, 0.08049 | 533.30 / 544.29 |
| nand2_4 | A -> Y | rise_transition | 11x12 | B (its only state) | 124 | 0.41 | 0.03809, 0.002472 | 23.41 / 22.60 |
| nand2_4 | B -> Y | cell_fall | 11x17 | A (its only state) | 218 | 0.40 | 0.0878, 0.0006371 | 41.22 / 42.06 |
| nand2_4 | B -> Y | fall_transition | 11x17 | A (its only state) | 218 | 0.38 | 0.0878, 0.01348 | 40.26 / 39.50 |
| nand2_4 | B -> Y | cell_rise | 11x12 | A (its only state) | 124 | 0.37 | 0.8631, 0.08049 | 550.85 / 561.14 |
| nand2_4 | B -> Y | rise_transition | 11x12 | A (its only state) | 124 | 0.35 | 0.3744, 0.08049 | 253.73 / 249.33 |
| nor3_1 | A -> Y | cell_fall | 11x13 | !B&!C (its only state) | 132 | 0.34 | 0.8631, 0.0006462 | 101.31 / 103.08 |
| nor3_1 | A -> Y | fall_transition | 11x13 | !B&!C (its only state) | 132 | 0.35 | 0.03809, 0.003043 | 31.50 / 30.81 |
| nor3_1 | A -> Y | cell_rise | 7x7 | !B&!C (its only state) | 36 | 0.32 | 1.075, 0.0007925 | 410.67 / 417.42 |
| nor3_1 | A -> Y | rise_transition | 7x7 | !B&!C (its only state) | 36 | 0.29 | 0.2024, 0.0007925 | 123.29 / 121.54 |
| nor3_1 | B -> Y | cell_fall | 11x13 | !A&!C (its only state) | 132 | 0.38 | 0.8631, 0.0006462 | 82.75 / 84.37 |
| nor3_1 | B -> Y | fall_transition | 11x13 | !A&!C (its only state) | 132 | 0.36 | 0.03809, 0.002037 | 24.56 / 23.84 |
| nor3_1 | B -> Y | cell_rise | 7x7 | !A&!C (its only state) | 36 | 0.38 | 1.075, 0.003731 | 527.72 / 537.84 |
| nor3_1 | B -> Y | rise_transition | 7x7 | !A&!C (its only state) | 36 | 0.37 | 1.075, 0.01757 | 695.93 / 683.16 |
| nor3_1 | C -> Y | cell_fall | 12x15 | !A&!B (its only state) | 194 | 0.40 | 1.288, 0.001402 | 49.70 / 50.70 |
| nor3_1 | C -> Y | fall_transition | 12x15 | !A&!B (its only state) | 194 | 0.34 | 0.03809, 0.003043 | 25.30 / 24.62 |
| nor3_1 | C -> Y | cell_rise | 8x8 | !A&!B (its only state) | 59 | 0.41 | 0.4665, 0.00172 | 278.10 / 283.91 |
| nor3_1 | C -> Y | rise_transition | 8x8 | !A&!B (its only state) | 59 | 0.38 | 0.4665, 0.006603 | 326.22 / 320.13 |
| a22oi_1 | A1 -> Y | cell_fall | 11x13 | A2&!B1&!B2 143, A2&!B1&B2 0, A2&B1&!B2 0; added points: A2&!B1&!B2 | 132 | 0.31 | 0.8631, 0.02121 | 400.22 / 406.59 |
| a22oi_1 | A1 -> Y | fall_transition | 11x13 | A2&!B1&!B2 143, A2&!B1&B2 0, A2&B1&!B2 0; added points: A2&!B1&!B2 | 132 | 0.22 | 0.07047, 0.0006714 | 42.12 / 41.65 |
| a22oi_1 | A1 -> Y | cell_rise | 7x7 | A2&B1&!B2 49, A2&!B1&!B2 0, A2&!B1&B2 0 | 36 | 0.39 | 1.075, 0.004737 | 527.61 / 538.02 |
| a22oi_1 | A1 -> Y | rise_transition | 7x7 | A2&B1&!B2 49, A2&!B1&!B2 0, A2&!B1&B2 0 | 36 | 0.38 | 1.075, 0.02663 | 686.45 / 673.49 |
| a22oi_1 | A2 -> Y | cell_fall | 9x12 | A1&!B1&!B2 108, A1&!B1&B2 0, A1&B1&!B2 0; added points: A1&!B1&!B2 | 110 | 0.37 | 0.2024, 0.0006714 | 99.38 / 101.27 |
| a22oi_1 | A2 -> Y | fall_transition | 9x12 | A1&!B1&!B2 108, A1&!B1&B2 0, A1&B1&!B2 0; added points: A1&!B1&!B2 | 110 | 0.39 | 0.0878, 0.0006714 | 43.16 / 42.33 |
| a22oi_1 | A2 -> Y | cell_rise | 7x7 | A1&B1&!B2 49, A1&!B1&!B2 0, A1&!B1&B2 0 | 36 | 0.36 | 1.075, 0.004737 | 558.33 / 568.42 |
| a22oi_1 | A2 -> Y | rise_transition | 7x7 | A1&B1&!B2 49, A1&!B1&!B2 0, A1&!B1&B2 0 | 36 | 0.37 | 1.075, 0.02663 | 700.05 / 687.32 |
| a22oi_1 | B1 -> Y | cell_fall | 10x13 | A1&!A2&B2 130, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 126 | 0.48 | 0.0878, 0.0006714 | 55.30 / 56.66 |
| a22oi_1 | B1 -> Y | fall_transition | 10x13 | A1&!A2&B2 130, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 126 | 0.45 | 0.0878, 0.003774 | 64.70 / 63.27 |
| a22oi_1 | B1 -> Y | cell_rise | 9x9 | A1&!A2&B2 81, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 80 | 0.24 | 0.8631, 0.004737 | 473.00 / 478.78 |
| a22oi_1 | B1 -> Y | rise_transition | 9x9 | A1&!A2&B2 81, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 80 | 0.47 | 0.2024, 0.0008427 | 114.09 / 111.49 |
| a22oi_1 | B2 -> Y | cell_fall | 9x13 | A1&!A2&B1 117, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 120 | 0.49 | 0.2024, 0.0006714 | 75.42 / 77.30 |
| a22oi_1 | B2 -> Y | fall_transition | 9x13 | A1&!A2&B1 117, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 120 | 0.37 | 0.0878, 0.001592 | 48.16 / 47.28 |
| a22oi_1 | B2 -> Y | cell_rise | 8x9 | A1&!A2&B1 72, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 70 | 0.38 | 0.4665, 0.001998 | 315.00 / 321.15 |
| a22oi_1 | B2 -> Y | rise_transition | 8x9 | A1&!A2&B1 72, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 70 | 0.46 | 0.2024, 0.0008427 | 126.36 / 123.51 |
| o21ai_2 | A1 -> Y | cell_fall | 9x13 | !A2&B1 (its only state) | 120 | 0.50 | 0.2024, 0.0006944 | 75.84 / 77.78 |
| o21ai_2 | A1 -> Y | fall_transition | 9x13 | !A2&B1 (its only state) | 120 | 0.41 | 0.0878, 0.005803 | 42.16 / 41.31 |
| o21ai_2 | A1 -> Y | cell_rise | 7x7 | !A2&B1 (its only state) | 36 | 0.44 | 1.075, 0.01483 | 553.74 / 566.31 |
| o21ai_2 | A1 -> Y | rise_transition | 7x7 | !A2&B1 (its only state) | 36 | 0.34 | 0.2024, 0.002271 | 90.03 / 88.53 |
| o21ai_2 | A2 -> Y | cell_fall | 10x13 | !A1&B1 (its only state) | 126 | 0.49 | 0.8631, 0.0006944 | 61.03 / 62.57 |
| o21ai_2 | A2 -> Y | fall_transition | 10x13 | !A1&B1 (its only state) | 126 | 0.43 | 0.0878, 0.007072 | 40.70 / 39.83 |
| o21ai_2 | A2 -> Y | cell_rise | 9x10 | !A1&B1 (its only state) | 90 | 0.40 | 0.4665, 0.004534 | 274.63 / 280.24 |
| o21ai_2 | A2 -> Y | rise_transition | 9x10 | !A1&B1 (its only state) | 90 | 0.42 | 0.4665, 0.01807 | 278.15 / 272.37 |
| o21ai_2 | B1 -> Y | cell_fall | 11x13 | A1&!A2 143, !A1&A2 0, A1&A2 0; added points: A1&!A2 | 132 | 0.39 | 0.8631, 0.0296 | 304.51 / 310.53 |
| o21ai_2 | B1 -> Y | fall_transition | 11x13 | A1&!A2 143, !A1&A2 0, A1&A2 0; added points: A1&!A2 | 132 | 0.40 | 0.03809, 0.001083 | 23.01 / 22.22 |
| o21ai_2 | B1 -> Y | cell_rise | 11x13 | A1&!A2 143, !A1&A2 0, A1&A2 0; added points: A1&!A2 | 132 | 0.30 | 0.8631, 0.0296 | 476.89 / 484.12 |
| o21ai_2 | B1 -> Y | rise_transition | 11x13 | A1&!A2 143, !A1&A2 0, A1&A2 0; added points: A1&!A2 | 132 | 0.40 | 0.03809, 0.001774 | 34.85 / 34.05 |
| mux2i_1 | A0 -> Y | cell_fall | 11x13 | !A1&!S 143, A1&!S 0; added points: !A1&!S | 132 | 0.34 | 0.8631, 0.01754 | 338.48 / 344.26 |
| mux2i_1 | A0 -> Y | fall_transition | 11x13 | !A1&!S 143, A1&!S 0; added points: !A1&!S | 132 | 0.37 | 0.03809, 0.0006589 | 26.22 / 25.48 |
| mux2i_1 | A0 -> Y | cell_rise | 10x9 | A1&!S 90, !A1&!S 0; added points: A1&!S | 90 | 0.30 | 1.288, 0.02177 | 928.52 / 942.64 |
| mux2i_1 | A0 -> Y | rise_transition | 10x9 | A1&!S 90, !A1&!S 0; added points: A1&!S | 90 | 0.36 | 0.8631, 0.02177 | 568.99 / 558.88 |
| mux2i_1 | A1 -> Y | cell_fall | 11x13 | !A0&S 143, A0&S 0; added points: !A0&S | 132 | 0.33 | 0.8631, 0.01754 | 346.34 / 352.09 |
| mux2i_1 | A1 -> Y | fall_transition | 11x13 | !A0&S 143, A0&S 0; added points: !A0&S | 132 | 0.37 | 0.03809, 0.0006589 | 28.60 / 27.87 |
| mux2i_1 | A1 -> Y | cell_rise | 10x9 | A0&S 90, !A0&S 0; added points: A0&S | 90 | 0.30 | 1.288, 0.02177 | 930.87 / 945.04 |
| mux2i_1 | A1 -> Y | rise_transition | 10x9 | A0&S 90, !A0&S 0; added points: A0&S | 90 | 0.36 | 0.8631, 0.02177 | 568.36 / 558.18 |
| mux2i_1 | S[!A0&A1] -> Y | cell_fall | 9x13 | !A0&A1 (its only state) | 120 | 0.48 | 0.2024, 0.0006589 | 78.92 / 80.87 |
| mux2i_1 | S[!A0&A1] -> Y | fall_transition | 9x13 | !A0&A1 (its only state) | 120 | 0.43 | 0.0878, 0.002219 | 41.71 / 40.83 |
| mux2i_1 | S[!A0&A1] -> Y | cell_rise | 7x7 | !A0&A1 (its only state) | 36 | 0.41 | 1.075, 0.009585 | 604.27 / 617.06 |
| mux2i_1 | S[!A0&A1] -> Y | rise_transition | 7x7 | !A0&A1 (its only state) | 36 | 0.38 | 0.2024, 0.0008179 | 86.45 / 84.84 |
| mux2i_1 | S[A0&!A1] -> Y | cell_fall | 7x7 | A0&!A1 (its only state) | 36 | 0.33 | 0.4665, 0.0008179 | 251.93 / 256.09 |
| mux2i_1 | S[A0&!A1] -> Y | fall_transition | 7x7 | A0&!A1 (its only state) | 36 | 0.14 | 1.075, 0.0008179 | 39.40 / 39.68 |
| mux2i_1 | S[A0&!A1] -> Y | cell_rise | 7x7 | A0&!A1 (its only state) | 36 | 0.47 | 1.075, 0.0008179 | 198.52 / 203.31 |
| mux2i_1 | S[A0&!A1] -> Y | rise_transition | 7x7 | A0&!A1 (its only state) | 36 | 0.07 | 1.075, 0.0008179 | 84.07 / 83.77 |

Not run here: signoff's own points between the grid (`signoff run`, check arcs).
