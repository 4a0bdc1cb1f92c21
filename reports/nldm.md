# NLDM grids and direct runs between points

Made by `python -m calef report` from build/data/nldm/CELL.csv of the run of 2026-12-20 22:38 UTC, reported with the sources at commit 75a51ff, cells inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2, mux2i_1, extracted netlists, corner tt.
Each table starts at the kit's index and gains rows and columns where a direct run at a
grid cell's centre misses the bilinear reading by more than half the arc bound
(max(5 % of the run, 2 ps)). Error: the worst centre run against the written table, in units of that bound (1.0 is the bound).
Each entry of a table is the slowest side state that ran there. On the kit's own grid every
state runs; added points and centre runs take the state slowest over the kit grid, and every
state also runs at a fixed sample of centres to confirm that choice. The states column gives
the number of entries each state supplied. A state group (an arc with [when]) holds its
state alone: it starts on its default group's final grid, runs that state wherever it has
not run yet, and gains points by its own centre runs.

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
| a22oi_1 | A1[A2&!B1&!B2] -> Y | cell_fall | 11x13 | A2&!B1&!B2 (its only state) | 132 | 0.31 | 0.8631, 0.02121 | 400.22 / 406.59 |
| a22oi_1 | A1[A2&!B1&!B2] -> Y | fall_transition | 11x13 | A2&!B1&!B2 (its only state) | 132 | 0.22 | 0.07047, 0.0006714 | 42.12 / 41.65 |
| a22oi_1 | A1[A2&!B1&!B2] -> Y | cell_rise | 8x8 | A2&!B1&!B2 (its only state) | 59 | 0.38 | 0.4665, 0.004737 | 311.66 / 317.64 |
| a22oi_1 | A1[A2&!B1&!B2] -> Y | rise_transition | 8x8 | A2&!B1&!B2 (its only state) | 59 | 0.50 | 0.2024, 0.0008427 | 84.34 / 82.30 |
| a22oi_1 | A1[A2&!B1&B2] -> Y | cell_fall | 11x13 | A2&!B1&B2 (its only state) | 122 | 0.33 | 0.8631, 0.02121 | 388.87 / 395.35 |
| a22oi_1 | A1[A2&!B1&B2] -> Y | fall_transition | 11x13 | A2&!B1&B2 (its only state) | 122 | 0.28 | 0.03809, 0.0006714 | 37.09 / 36.54 |
| a22oi_1 | A1[A2&!B1&B2] -> Y | cell_rise | 7x7 | A2&!B1&B2 (its only state) | 36 | 0.43 | 1.075, 0.004737 | 493.73 / 504.62 |
| a22oi_1 | A1[A2&!B1&B2] -> Y | rise_transition | 7x7 | A2&!B1&B2 (its only state) | 36 | 0.40 | 1.075, 0.02663 | 672.88 / 659.80 |
| a22oi_1 | A1[A2&B1&!B2] -> Y | cell_fall | 11x13 | A2&B1&!B2 (its only state) | 122 | 0.33 | 0.8631, 0.02121 | 390.06 / 396.52 |
| a22oi_1 | A1[A2&B1&!B2] -> Y | fall_transition | 11x13 | A2&B1&!B2 (its only state) | 122 | 0.24 | 0.03809, 0.0006714 | 45.95 / 45.40 |
| a22oi_1 | A1[A2&B1&!B2] -> Y | cell_rise | 7x7 | A2&B1&!B2 (its only state) | 36 | 0.39 | 1.075, 0.004737 | 527.61 / 538.02 |
| a22oi_1 | A1[A2&B1&!B2] -> Y | rise_transition | 7x7 | A2&B1&!B2 (its only state) | 36 | 0.38 | 1.075, 0.02663 | 686.45 / 673.49 |
| a22oi_1 | A2 -> Y | cell_fall | 9x12 | A1&!B1&!B2 108, A1&!B1&B2 0, A1&B1&!B2 0; added points: A1&!B1&!B2 | 110 | 0.37 | 0.2024, 0.0006714 | 99.38 / 101.27 |
| a22oi_1 | A2 -> Y | fall_transition | 9x12 | A1&!B1&!B2 108, A1&!B1&B2 0, A1&B1&!B2 0; added points: A1&!B1&!B2 | 110 | 0.39 | 0.0878, 0.0006714 | 43.16 / 42.33 |
| a22oi_1 | A2 -> Y | cell_rise | 7x7 | A1&B1&!B2 49, A1&!B1&!B2 0, A1&!B1&B2 0 | 36 | 0.36 | 1.075, 0.004737 | 558.33 / 568.42 |
| a22oi_1 | A2 -> Y | rise_transition | 7x7 | A1&B1&!B2 49, A1&!B1&!B2 0, A1&!B1&B2 0 | 36 | 0.37 | 1.075, 0.02663 | 700.05 / 687.32 |
| a22oi_1 | A2[A1&!B1&!B2] -> Y | cell_fall | 9x12 | A1&!B1&!B2 (its only state) | 110 | 0.37 | 0.2024, 0.0006714 | 99.38 / 101.27 |
| a22oi_1 | A2[A1&!B1&!B2] -> Y | fall_transition | 9x12 | A1&!B1&!B2 (its only state) | 110 | 0.39 | 0.0878, 0.0006714 | 43.16 / 42.33 |
| a22oi_1 | A2[A1&!B1&!B2] -> Y | cell_rise | 7x7 | A1&!B1&!B2 (its only state) | 36 | 0.48 | 1.075, 0.01123 | 627.82 / 643.27 |
| a22oi_1 | A2[A1&!B1&!B2] -> Y | rise_transition | 7x7 | A1&!B1&!B2 (its only state) | 36 | 0.48 | 1.075, 0.02663 | 562.21 / 548.95 |
| a22oi_1 | A2[A1&!B1&B2] -> Y | cell_fall | 9x12 | A1&!B1&B2 (its only state) | 91 | 0.43 | 0.2024, 0.0006714 | 89.80 / 91.75 |
| a22oi_1 | A2[A1&!B1&B2] -> Y | fall_transition | 9x12 | A1&!B1&B2 (its only state) | 91 | 0.40 | 0.0878, 0.001014 | 42.74 / 41.90 |
| a22oi_1 | A2[A1&!B1&B2] -> Y | cell_rise | 7x7 | A1&!B1&B2 (its only state) | 36 | 0.39 | 1.075, 0.004737 | 526.59 / 537.03 |
| a22oi_1 | A2[A1&!B1&B2] -> Y | rise_transition | 7x7 | A1&!B1&B2 (its only state) | 36 | 0.38 | 1.075, 0.02663 | 686.28 / 673.42 |
| a22oi_1 | A2[A1&B1&!B2] -> Y | cell_fall | 9x12 | A1&B1&!B2 (its only state) | 91 | 0.42 | 0.2024, 0.0006714 | 90.37 / 92.32 |
| a22oi_1 | A2[A1&B1&!B2] -> Y | fall_transition | 9x12 | A1&B1&!B2 (its only state) | 91 | 0.36 | 0.0878, 0.0006714 | 49.34 / 48.48 |
| a22oi_1 | A2[A1&B1&!B2] -> Y | cell_rise | 7x7 | A1&B1&!B2 (its only state) | 36 | 0.36 | 1.075, 0.004737 | 558.33 / 568.42 |
| a22oi_1 | A2[A1&B1&!B2] -> Y | rise_transition | 7x7 | A1&B1&!B2 (its only state) | 36 | 0.37 | 1.075, 0.02663 | 700.05 / 687.32 |
| a22oi_1 | B1 -> Y | cell_fall | 10x13 | A1&!A2&B2 130, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 126 | 0.48 | 0.0878, 0.0006714 | 55.30 / 56.66 |
| a22oi_1 | B1 -> Y | fall_transition | 10x13 | A1&!A2&B2 130, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 126 | 0.45 | 0.0878, 0.003774 | 64.70 / 63.27 |
| a22oi_1 | B1 -> Y | cell_rise | 9x9 | A1&!A2&B2 81, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 80 | 0.24 | 0.8631, 0.004737 | 473.00 / 478.78 |
| a22oi_1 | B1 -> Y | rise_transition | 9x9 | A1&!A2&B2 81, !A1&!A2&B2 0, !A1&A2&B2 0; added points: A1&!A2&B2 | 80 | 0.47 | 0.2024, 0.0008427 | 114.09 / 111.49 |
| a22oi_1 | B1[!A1&!A2&B2] -> Y | cell_fall | 11x14 | !A1&!A2&B2 (its only state) | 151 | 0.36 | 0.8631, 0.02121 | 368.38 / 375.05 |
| a22oi_1 | B1[!A1&!A2&B2] -> Y | fall_transition | 11x14 | !A1&!A2&B2 (its only state) | 151 | 0.37 | 0.03809, 0.0006714 | 29.86 / 29.11 |
| a22oi_1 | B1[!A1&!A2&B2] -> Y | cell_rise | 10x10 | !A1&!A2&B2 (its only state) | 96 | 0.23 | 0.8631, 0.008948 | 481.89 / 487.42 |
| a22oi_1 | B1[!A1&!A2&B2] -> Y | rise_transition | 10x10 | !A1&!A2&B2 (its only state) | 96 | 0.48 | 0.0878, 0.0008427 | 66.47 / 64.90 |
| a22oi_1 | B1[!A1&A2&B2] -> Y | cell_fall | 11x14 | !A1&A2&B2 (its only state) | 151 | 0.36 | 0.8631, 0.008948 | 234.96 / 239.23 |
| a22oi_1 | B1[!A1&A2&B2] -> Y | fall_transition | 11x14 | !A1&A2&B2 (its only state) | 151 | 0.37 | 0.03809, 0.0006714 | 29.75 / 29.02 |
| a22oi_1 | B1[!A1&A2&B2] -> Y | cell_rise | 9x9 | !A1&A2&B2 (its only state) | 65 | 0.33 | 0.2024, 0.0008427 | 151.01 / 153.57 |
| a22oi_1 | B1[!A1&A2&B2] -> Y | rise_transition | 9x9 | !A1&A2&B2 (its only state) | 65 | 0.45 | 0.2024, 0.001998 | 124.18 / 121.44 |
| a22oi_1 | B1[A1&!A2&B2] -> Y | cell_fall | 10x13 | A1&!A2&B2 (its only state) | 126 | 0.48 | 0.0878, 0.0006714 | 55.30 / 56.66 |
| a22oi_1 | B1[A1&!A2&B2] -> Y | fall_transition | 10x13 | A1&!A2&B2 (its only state) | 126 | 0.45 | 0.0878, 0.003774 | 64.70 / 63.27 |
| a22oi_1 | B1[A1&!A2&B2] -> Y | cell_rise | 9x9 | A1&!A2&B2 (its only state) | 80 | 0.24 | 0.8631, 0.004737 | 473.00 / 478.78 |
| a22oi_1 | B1[A1&!A2&B2] -> Y | rise_transition | 9x9 | A1&!A2&B2 (its only state) | 80 | 0.47 | 0.2024, 0.0008427 | 114.09 / 111.49 |
| a22oi_1 | B2 -> Y | cell_fall | 9x13 | A1&!A2&B1 117, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 120 | 0.49 | 0.2024, 0.0006714 | 75.42 / 77.30 |
| a22oi_1 | B2 -> Y | fall_transition | 9x13 | A1&!A2&B1 117, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 120 | 0.37 | 0.0878, 0.001592 | 48.16 / 47.28 |
| a22oi_1 | B2 -> Y | cell_rise | 8x9 | A1&!A2&B1 72, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 70 | 0.38 | 0.4665, 0.001998 | 315.00 / 321.15 |
| a22oi_1 | B2 -> Y | rise_transition | 8x9 | A1&!A2&B1 72, !A1&!A2&B1 0, !A1&A2&B1 0; added points: A1&!A2&B1 | 70 | 0.46 | 0.2024, 0.0008427 | 126.36 / 123.51 |
| a22oi_1 | B2[!A1&!A2&B1] -> Y | cell_fall | 9x13 | !A1&!A2&B1 (its only state) | 99 | 0.49 | 0.2024, 0.0006714 | 74.43 / 76.30 |
| a22oi_1 | B2[!A1&!A2&B1] -> Y | fall_transition | 9x13 | !A1&!A2&B1 (its only state) | 99 | 0.39 | 0.0878, 0.002404 | 45.36 / 44.49 |
| a22oi_1 | B2[!A1&!A2&B1] -> Y | cell_rise | 8x9 | !A1&!A2&B1 (its only state) | 58 | 0.47 | 0.4665, 0.004737 | 302.66 / 309.88 |
| a22oi_1 | B2[!A1&!A2&B1] -> Y | rise_transition | 8x9 | !A1&!A2&B1 (its only state) | 58 | 0.49 | 0.2024, 0.001998 | 106.95 / 104.41 |
| a22oi_1 | B2[!A1&A2&B1] -> Y | cell_fall | 9x13 | !A1&A2&B1 (its only state) | 99 | 0.49 | 0.2024, 0.0006714 | 74.85 / 76.73 |
| a22oi_1 | B2[!A1&A2&B1] -> Y | fall_transition | 9x13 | !A1&A2&B1 (its only state) | 99 | 0.39 | 0.0878, 0.002404 | 45.22 / 44.36 |
| a22oi_1 | B2[!A1&A2&B1] -> Y | cell_rise | 8x9 | !A1&A2&B1 (its only state) | 58 | 0.41 | 0.4665, 0.001998 | 288.41 / 294.46 |
| a22oi_1 | B2[!A1&A2&B1] -> Y | rise_transition | 8x9 | !A1&A2&B1 (its only state) | 58 | 0.45 | 0.2024, 0.0008427 | 114.66 / 112.14 |
| a22oi_1 | B2[A1&!A2&B1] -> Y | cell_fall | 9x13 | A1&!A2&B1 (its only state) | 120 | 0.49 | 0.2024, 0.0006714 | 75.42 / 77.30 |
| a22oi_1 | B2[A1&!A2&B1] -> Y | fall_transition | 9x13 | A1&!A2&B1 (its only state) | 120 | 0.37 | 0.0878, 0.001592 | 48.16 / 47.28 |
| a22oi_1 | B2[A1&!A2&B1] -> Y | cell_rise | 8x9 | A1&!A2&B1 (its only state) | 70 | 0.38 | 0.4665, 0.001998 | 315.00 / 321.15 |
| a22oi_1 | B2[A1&!A2&B1] -> Y | rise_transition | 8x9 | A1&!A2&B1 (its only state) | 70 | 0.46 | 0.2024, 0.0008427 | 126.36 / 123.51 |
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
| o21ai_2 | B1[!A1&A2] -> Y | cell_fall | 12x16 | !A1&A2 (its only state) | 203 | 0.41 | 1.288, 0.004534 | 77.83 / 79.45 |
| o21ai_2 | B1[!A1&A2] -> Y | fall_transition | 12x16 | !A1&A2 (its only state) | 203 | 0.40 | 0.03809, 0.004534 | 29.17 / 28.38 |
| o21ai_2 | B1[!A1&A2] -> Y | cell_rise | 11x13 | !A1&A2 (its only state) | 122 | 0.30 | 0.8631, 0.0296 | 476.12 / 483.37 |
| o21ai_2 | B1[!A1&A2] -> Y | rise_transition | 11x13 | !A1&A2 (its only state) | 122 | 0.40 | 0.03809, 0.001774 | 25.72 / 24.91 |
| o21ai_2 | B1[A1&!A2] -> Y | cell_fall | 11x13 | A1&!A2 (its only state) | 132 | 0.39 | 0.8631, 0.0296 | 304.51 / 310.53 |
| o21ai_2 | B1[A1&!A2] -> Y | fall_transition | 11x13 | A1&!A2 (its only state) | 132 | 0.40 | 0.03809, 0.001083 | 23.01 / 22.22 |
| o21ai_2 | B1[A1&!A2] -> Y | cell_rise | 11x13 | A1&!A2 (its only state) | 132 | 0.30 | 0.8631, 0.0296 | 476.89 / 484.12 |
| o21ai_2 | B1[A1&!A2] -> Y | rise_transition | 11x13 | A1&!A2 (its only state) | 132 | 0.40 | 0.03809, 0.001774 | 34.85 / 34.05 |
| o21ai_2 | B1[A1&A2] -> Y | cell_fall | 12x17 | A1&A2 (its only state) | 222 | 0.41 | 1.288, 0.01159 | 144.62 / 147.65 |
| o21ai_2 | B1[A1&A2] -> Y | fall_transition | 12x17 | A1&A2 (its only state) | 222 | 0.37 | 0.03809, 0.007072 | 29.56 / 28.82 |
| o21ai_2 | B1[A1&A2] -> Y | cell_rise | 11x13 | A1&A2 (its only state) | 122 | 0.30 | 0.8631, 0.0296 | 476.05 / 483.29 |
| o21ai_2 | B1[A1&A2] -> Y | rise_transition | 11x13 | A1&A2 (its only state) | 122 | 0.40 | 0.03809, 0.001774 | 25.76 / 24.96 |
| mux2i_1 | A0 -> Y | cell_fall | 11x13 | !A1&!S 143, A1&!S 0; added points: !A1&!S | 132 | 0.34 | 0.8631, 0.01754 | 338.48 / 344.26 |
| mux2i_1 | A0 -> Y | fall_transition | 11x13 | !A1&!S 143, A1&!S 0; added points: !A1&!S | 132 | 0.37 | 0.03809, 0.0006589 | 26.22 / 25.48 |
| mux2i_1 | A0 -> Y | cell_rise | 10x9 | A1&!S 90, !A1&!S 0; added points: A1&!S | 90 | 0.30 | 1.288, 0.02177 | 928.52 / 942.64 |
| mux2i_1 | A0 -> Y | rise_transition | 10x9 | A1&!S 90, !A1&!S 0; added points: A1&!S | 90 | 0.36 | 0.8631, 0.02177 | 568.99 / 558.88 |
| mux2i_1 | A0[!A1&!S] -> Y | cell_fall | 11x13 | !A1&!S (its only state) | 132 | 0.34 | 0.8631, 0.01754 | 338.48 / 344.26 |
| mux2i_1 | A0[!A1&!S] -> Y | fall_transition | 11x13 | !A1&!S (its only state) | 132 | 0.37 | 0.03809, 0.0006589 | 26.22 / 25.48 |
| mux2i_1 | A0[!A1&!S] -> Y | cell_rise | 10x9 | !A1&!S (its only state) | 74 | 0.36 | 1.288, 0.02177 | 891.62 / 907.86 |
| mux2i_1 | A0[!A1&!S] -> Y | rise_transition | 10x9 | !A1&!S (its only state) | 74 | 0.38 | 0.8631, 0.02177 | 585.32 / 574.51 |
| mux2i_1 | A0[A1&!S] -> Y | cell_fall | 11x13 | A1&!S (its only state) | 122 | 0.47 | 0.8631, 0.0006589 | 54.85 / 56.16 |
| mux2i_1 | A0[A1&!S] -> Y | fall_transition | 11x13 | A1&!S (its only state) | 122 | 0.37 | 0.03809, 0.001497 | 38.71 / 37.96 |
| mux2i_1 | A0[A1&!S] -> Y | cell_rise | 10x9 | A1&!S (its only state) | 90 | 0.30 | 1.288, 0.02177 | 928.52 / 942.64 |
| mux2i_1 | A0[A1&!S] -> Y | rise_transition | 10x9 | A1&!S (its only state) | 90 | 0.36 | 0.8631, 0.02177 | 568.99 / 558.88 |
| mux2i_1 | A1 -> Y | cell_fall | 11x13 | !A0&S 143, A0&S 0; added points: !A0&S | 132 | 0.33 | 0.8631, 0.01754 | 346.34 / 352.09 |
| mux2i_1 | A1 -> Y | fall_transition | 11x13 | !A0&S 143, A0&S 0; added points: !A0&S | 132 | 0.37 | 0.03809, 0.0006589 | 28.60 / 27.87 |
| mux2i_1 | A1 -> Y | cell_rise | 10x9 | A0&S 90, !A0&S 0; added points: A0&S | 90 | 0.30 | 1.288, 0.02177 | 930.87 / 945.04 |
| mux2i_1 | A1 -> Y | rise_transition | 10x9 | A0&S 90, !A0&S 0; added points: A0&S | 90 | 0.36 | 0.8631, 0.02177 | 568.36 / 558.18 |
| mux2i_1 | A1[!A0&S] -> Y | cell_fall | 11x13 | !A0&S (its only state) | 132 | 0.33 | 0.8631, 0.01754 | 346.34 / 352.09 |
| mux2i_1 | A1[!A0&S] -> Y | fall_transition | 11x13 | !A0&S (its only state) | 132 | 0.37 | 0.03809, 0.0006589 | 28.60 / 27.87 |
| mux2i_1 | A1[!A0&S] -> Y | cell_rise | 10x9 | !A0&S (its only state) | 74 | 0.36 | 1.288, 0.02177 | 894.54 / 910.79 |
| mux2i_1 | A1[!A0&S] -> Y | rise_transition | 10x9 | !A0&S (its only state) | 74 | 0.36 | 0.8631, 0.02177 | 606.41 / 595.64 |
| mux2i_1 | A1[A0&S] -> Y | cell_fall | 11x13 | A0&S (its only state) | 122 | 0.46 | 0.8631, 0.0006589 | 55.52 / 56.83 |
| mux2i_1 | A1[A0&S] -> Y | fall_transition | 11x13 | A0&S (its only state) | 122 | 0.39 | 0.03809, 0.001497 | 38.49 / 37.71 |
| mux2i_1 | A1[A0&S] -> Y | cell_rise | 10x9 | A0&S (its only state) | 90 | 0.30 | 1.288, 0.02177 | 930.87 / 945.04 |
| mux2i_1 | A1[A0&S] -> Y | rise_transition | 10x9 | A0&S (its only state) | 90 | 0.36 | 0.8631, 0.02177 | 568.36 / 558.18 |
| mux2i_1 | S[!A0&A1] -> Y | cell_fall | 9x13 | !A0&A1 (its only state) | 120 | 0.48 | 0.2024, 0.0006589 | 78.92 / 80.87 |
| mux2i_1 | S[!A0&A1] -> Y | fall_transition | 9x13 | !A0&A1 (its only state) | 120 | 0.43 | 0.0878, 0.002219 | 41.71 / 40.83 |
| mux2i_1 | S[!A0&A1] -> Y | cell_rise | 7x7 | !A0&A1 (its only state) | 36 | 0.41 | 1.075, 0.009585 | 604.27 / 617.06 |
| mux2i_1 | S[!A0&A1] -> Y | rise_transition | 7x7 | !A0&A1 (its only state) | 36 | 0.38 | 0.2024, 0.0008179 | 86.45 / 84.84 |
| mux2i_1 | S[A0&!A1] -> Y | cell_fall | 7x7 | A0&!A1 (its only state) | 36 | 0.33 | 0.4665, 0.0008179 | 251.93 / 256.09 |
| mux2i_1 | S[A0&!A1] -> Y | fall_transition | 7x7 | A0&!A1 (its only state) | 36 | 0.14 | 1.075, 0.0008179 | 39.40 / 39.68 |
| mux2i_1 | S[A0&!A1] -> Y | cell_rise | 7x7 | A0&!A1 (its only state) | 36 | 0.47 | 1.075, 0.0008179 | 198.52 / 203.31 |
| mux2i_1 | S[A0&!A1] -> Y | rise_transition | 7x7 | A0&!A1 (its only state) | 36 | 0.07 | 1.075, 0.0008179 | 84.07 / 83.77 |

## Side states of a pin

A pin with several sensitising side states has, beside its default group (the slowest
state per entry), one timing group a state with `when`, from runs of that state alone. At
the kit grid's centre, each row gives the fastest and slowest state of one table and the
spread between them, in ps and in % of the fastest: what a default group makes of a ring
tied in its fastest state.

| cell | arc | table | at slew (ns), load (pF) | fastest state (ps) | slowest state (ps) | spread (ps) | spread (%) |
|---|---|---|---|---|---|---|---|
| a22oi_1 | A1 -> Y | cell_fall | 0.1225, 0.006664 | {A2&!B1&B2} 113.20 | {A2&!B1&!B2} 120.08 | 6.88 | 6.1 |
| a22oi_1 | A1 -> Y | fall_transition | 0.1225, 0.006664 | {A2&!B1&B2} 84.16 | {A2&B1&!B2} 92.58 | 8.41 | 10.0 |
| a22oi_1 | A1 -> Y | cell_rise | 0.1225, 0.006664 | {A2&!B1&!B2} 204.11 | {A2&B1&!B2} 257.17 | 53.05 | 26.0 |
| a22oi_1 | A1 -> Y | rise_transition | 0.1225, 0.006664 | {A2&!B1&!B2} 167.93 | {A2&B1&!B2} 225.12 | 57.19 | 34.1 |
| a22oi_1 | A2 -> Y | cell_fall | 0.1225, 0.006664 | {A1&!B1&B2} 111.93 | {A1&!B1&!B2} 118.95 | 7.02 | 6.3 |
| a22oi_1 | A2 -> Y | fall_transition | 0.1225, 0.006664 | {A1&!B1&B2} 82.35 | {A1&B1&!B2} 90.77 | 8.42 | 10.2 |
| a22oi_1 | A2 -> Y | cell_rise | 0.1225, 0.006664 | {A1&!B1&!B2} 219.47 | {A1&B1&!B2} 276.80 | 57.33 | 26.1 |
| a22oi_1 | A2 -> Y | rise_transition | 0.1225, 0.006664 | {A1&!B1&!B2} 180.13 | {A1&B1&!B2} 240.94 | 60.81 | 33.8 |
| a22oi_1 | B1 -> Y | cell_fall | 0.1225, 0.006664 | {!A1&!A2&B2} 103.35 | {A1&!A2&B2} 104.13 | 0.78 | 0.8 |
| a22oi_1 | B1 -> Y | fall_transition | 0.1225, 0.006664 | {!A1&A2&B2} 78.41 | {A1&!A2&B2} 86.43 | 8.02 | 10.2 |
| a22oi_1 | B1 -> Y | cell_rise | 0.1225, 0.006664 | {!A1&!A2&B2} 172.35 | {A1&!A2&B2} 231.77 | 59.43 | 34.5 |
| a22oi_1 | B1 -> Y | rise_transition | 0.1225, 0.006664 | {!A1&!A2&B2} 153.60 | {A1&!A2&B2} 224.72 | 71.11 | 46.3 |
| a22oi_1 | B2 -> Y | cell_fall | 0.1225, 0.006664 | {!A1&!A2&B1} 101.87 | {A1&!A2&B1} 102.66 | 0.79 | 0.8 |
| a22oi_1 | B2 -> Y | fall_transition | 0.1225, 0.006664 | {!A1&A2&B1} 75.45 | {A1&!A2&B1} 83.47 | 8.02 | 10.6 |
| a22oi_1 | B2 -> Y | cell_rise | 0.1225, 0.006664 | {!A1&!A2&B1} 186.47 | {A1&!A2&B1} 251.10 | 64.62 | 34.7 |
| a22oi_1 | B2 -> Y | rise_transition | 0.1225, 0.006664 | {!A1&!A2&B1} 165.51 | {A1&!A2&B1} 240.93 | 75.42 | 45.6 |
| o21ai_2 | B1 -> Y | cell_fall | 0.1225, 0.008342 | {A1&A2} 67.77 | {A1&!A2} 86.72 | 18.96 | 28.0 |
| o21ai_2 | B1 -> Y | fall_transition | 0.1225, 0.008342 | {A1&A2} 48.80 | {A1&!A2} 58.28 | 9.48 | 19.4 |
| o21ai_2 | B1 -> Y | cell_rise | 0.1225, 0.008342 | {A1&A2} 104.18 | {A1&!A2} 104.84 | 0.66 | 0.6 |
| o21ai_2 | B1 -> Y | rise_transition | 0.1225, 0.008342 | {!A1&A2} 65.75 | {A1&!A2} 78.60 | 12.85 | 19.5 |
| mux2i_1 | A0 -> Y | cell_fall | 0.1225, 0.00586 | {A1&!S} 90.55 | {!A1&!S} 100.22 | 9.67 | 10.7 |
| mux2i_1 | A0 -> Y | fall_transition | 0.1225, 0.00586 | {!A1&!S} 69.53 | {A1&!S} 78.67 | 9.15 | 13.2 |
| mux2i_1 | A0 -> Y | cell_rise | 0.1225, 0.00586 | {!A1&!S} 176.82 | {A1&!S} 206.71 | 29.89 | 16.9 |
| mux2i_1 | A0 -> Y | rise_transition | 0.1225, 0.00586 | {A1&!S} 188.29 | {!A1&!S} 197.31 | 9.02 | 4.8 |
| mux2i_1 | A1 -> Y | cell_fall | 0.1225, 0.00586 | {A0&S} 91.16 | {!A0&S} 103.79 | 12.63 | 13.9 |
| mux2i_1 | A1 -> Y | fall_transition | 0.1225, 0.00586 | {!A0&S} 71.24 | {A0&S} 78.28 | 7.04 | 9.9 |
| mux2i_1 | A1 -> Y | cell_rise | 0.1225, 0.00586 | {!A0&S} 180.20 | {A0&S} 209.74 | 29.54 | 16.4 |
| mux2i_1 | A1 -> Y | rise_transition | 0.1225, 0.00586 | {A0&S} 187.35 | {!A0&S} 217.54 | 30.19 | 16.1 |

Not run here: signoff's own points between the grid (`signoff run`, check arcs).
