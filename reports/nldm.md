# NLDM grids and direct runs between points

Made by `python -m calef report` from build/data/nldm/CELL.csv of the run of 2026-12-19 21:16 UTC, reported at `git describe --always --dirty` 3794997-dirty, cells inv_2, nand2_4, extracted netlists, corner tt.
Each table starts at the kit's index and gains rows and columns where a direct run at a
grid cell's centre misses the bilinear reading by more than half the arc bound
(max(5 % of the run, 2 ps)). Error: the worst centre run against the written table, in units of that bound (1.0 is the bound).

| cell | arc | table | grid | centre runs | worst error | at slew (ns), load (pF) | table / run (ps) |
|---|---|---|---|---|---|---|---|
| inv_2 | A -> Y | cell_fall | 14x18 | 289 | 0.35 | 0.9692, 0.167 | 619.62 / 630.56 |
| inv_2 | A -> Y | fall_transition | 14x18 | 289 | 0.36 | 0.03809, 0.01074 | 28.52 / 27.81 |
| inv_2 | A -> Y | cell_rise | 11x12 | 124 | 0.35 | 0.8631, 0.05657 | 607.49 / 618.46 |
| inv_2 | A -> Y | rise_transition | 11x12 | 124 | 0.39 | 0.03809, 0.002197 | 23.66 / 22.87 |
| nand2_4 | A -> Y | cell_fall | 13x18 | 270 | 0.38 | 1.394, 0.257 | 799.20 / 814.87 |
| nand2_4 | A -> Y | fall_transition | 13x18 | 270 | 0.38 | 0.03809, 0.009292 | 29.46 / 28.69 |
| nand2_4 | A -> Y | cell_rise | 11x12 | 124 | 0.40 | 0.8631, 0.08049 | 533.30 / 544.29 |
| nand2_4 | A -> Y | rise_transition | 11x12 | 124 | 0.41 | 0.03809, 0.002472 | 23.41 / 22.60 |
| nand2_4 | B -> Y | cell_fall | 11x17 | 218 | 0.40 | 0.0878, 0.0006371 | 41.22 / 42.06 |
| nand2_4 | B -> Y | fall_transition | 11x17 | 218 | 0.38 | 0.0878, 0.01348 | 40.26 / 39.50 |
| nand2_4 | B -> Y | cell_rise | 11x12 | 124 | 0.37 | 0.8631, 0.08049 | 550.85 / 561.14 |
| nand2_4 | B -> Y | rise_transition | 11x12 | 124 | 0.35 | 0.3744, 0.08049 | 253.73 / 249.33 |

Not run here: signoff's own points between the grid (`signoff run`, check arcs).
