# Findings

Made by `python -m calef findings` from build/kit/tt.json, build/data/nldm/CELL.csv, build/data/fanout.csv, build/data/cin.csv and build/data/fit.csv of the run of 2026-12-20 22:43 UTC, sources at commit 75a51ff; corner tt (1.8 V, 25 C). Cells: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1.
Findings are reported and are not gates. Each names a cell, a pin, an edge or table, the point, the measured number and what it is set against; build/data/findings.csv holds all 2458 of them, with times in ps and the difference in % of the reference.

Not run: nothing of the scope.

## Summary

| kind | measured | reference | ranked by | findings | worst |
|---|---|---|---|---|---|
| kit-table | the extracted run | the shipped table | abs(d) / max(5 % of abs(t_kit), 2 ps, 5 % of the input transition) | 1039 | nor3_1 C rise_transition at 0.0531329 ns, 0.0005 pF: 5.49 |
| asymmetry | tPHL | tPLH | max(r, 1/r), r = tPHL/tPLH | 272 | nor3_1 A tplh at FO1, plain: 2.56 |
| monotonic | the shipped entry after the step | the entry before it | the fall (ps) | 331 | nand2_4 A cell_fall at slew 0.650743 -> 1.5 ns, load 0.0162804 pF: 6.45 |
| pre-layout | extracted | plain | abs(delta_pct) | 272 | a22oi_1 B1 tphl at FO1: 74.1 |
| pre-layout-junction | devices | plain | abs(delta_pct) | 272 | a22oi_1 B1 tphl at FO1: 27.5 |
| pre-layout-wiring | extracted | devices | abs(delta_pct) | 272 | nor3_1 B tphl at FO8: 41.6 |

## Kit tables

Every entry of the shipped cell_rise, cell_fall, rise_transition and fall_transition tables (3332 entries) is set against the extracted run at the same input_net_transition and total_output_net_capacitance, the run's entry being the slowest side state there, as in the written Liberty. A difference d is scaled by max(5 % of abs(t_kit), 2 ps, 5 % of the input transition); an entry whose scaled difference exceeds 1 is a finding (1039). The kit median error is signoff's own figure and is not worked out here.

The worst 10:

| cell | pin | edge | point | measured (ps) | reference (ps) | difference (ps) | difference | rank |
|---|---|---|---|---|---|---|---|---|
| nor3_1 | C | rise_transition | 0.0531329 ns, 0.0005 pF | 108.72 | 85.30 | +23.4 | +27.4 % | 5.489 |
| nor3_1 | C | rise_transition | 0.0230506 ns, 0.0005 pF | 109.53 | 86.77 | +22.8 | +26.2 % | 5.247 |
| nor3_1 | C | cell_rise | 0.01 ns, 0.0005 pF | 89.12 | 70.64 | +18.5 | +26.2 % | 5.232 |
| nor3_1 | C | rise_transition | 0.01 ns, 0.0005 pF | 109.80 | 87.16 | +22.6 | +26.0 % | 5.195 |
| nor3_1 | C | cell_rise | 0.0230506 ns, 0.0005 pF | 90.65 | 72.06 | +18.6 | +25.8 % | 5.161 |
| nor3_1 | C | rise_transition | 0.0531329 ns, 0.00108496 pF | 127.65 | 101.64 | +26.0 | +25.6 % | 5.119 |
| nor3_1 | B | rise_transition | 0.0531329 ns, 0.0005 pF | 110.27 | 88.01 | +22.3 | +25.3 % | 5.059 |
| nor3_1 | A | rise_transition | 0.0230506 ns, 0.0005 pF | 110.27 | 88.02 | +22.3 | +25.3 % | 5.056 |
| nor3_1 | B | rise_transition | 0.0230506 ns, 0.0005 pF | 110.25 | 88.06 | +22.2 | +25.2 % | 5.040 |
| nor3_1 | A | rise_transition | 0.0531329 ns, 0.0005 pF | 110.30 | 88.11 | +22.2 | +25.2 % | 5.038 |

Findings by table: cell_rise 449, cell_fall 110, rise_transition 378, fall_transition 102.

The slew term at work, at inv_2 A 1.5 ns, 0.0005 pF (3332 entries in all; 1039 pass 1 with the slew term, 1301 without it):

| table | kit (ps) | run (ps) | difference | rank, place with the slew term | rank, place without it |
|---|---|---|---|---|---|
| cell_fall | -27.56 | -52.74 | -25.2 ps, -91.4 % | 0.34, 2010 | 12.59, 3 |
| cell_rise | 192.87 | 257.02 | +64.2 ps, +33.3 % | 0.86, 1224 | 6.65, 10 |

Without the slew term the first place would go to o21ai_2 A2 cell_fall at 1.5 ns, 0.00127761 pF (12.39 ps in the kit, 41.90 ps in the run, rank 14.75).

Input pin capacitance from the Cin bench (the largest over the pin's side states) against the shipped rise_capacitance and fall_capacitance, in fF:

| cell | pin | rise, run | rise, kit | rise difference | fall, run | fall, kit | fall difference |
|---|---|---|---|---|---|---|---|
| inv_2 | A | 4.691 | 4.642 | +1.1 % | 4.325 | 4.276 | +1.1 % |
| nand2_4 | A | 9.170 | 8.796 | +4.3 % | 8.582 | 8.279 | +3.7 % |
| nand2_4 | B | 9.388 | 9.272 | +1.3 % | 8.472 | 8.388 | +1.0 % |
| nor3_1 | A | 2.546 | 2.551 | -0.2 % | 2.253 | 2.331 | -3.4 % |
| nor3_1 | B | 2.687 | 2.530 | +6.2 % | 2.166 | 2.231 | -2.9 % |
| nor3_1 | C | 2.503 | 2.495 | +0.3 % | 1.945 | 2.155 | -9.7 % |
| a22oi_1 | A1 | 2.288 | 2.435 | -6.0 % | 2.200 | 2.285 | -3.7 % |
| a22oi_1 | A2 | 2.348 | 2.497 | -6.0 % | 2.145 | 2.256 | -4.9 % |
| a22oi_1 | B1 | 2.391 | 2.467 | -3.1 % | 2.115 | 2.217 | -4.6 % |
| a22oi_1 | B2 | 2.383 | 2.485 | -4.1 % | 2.050 | 2.160 | -5.1 % |
| o21ai_2 | A1 | 5.033 | 5.070 | -0.7 % | 4.588 | 4.594 | -0.1 % |
| o21ai_2 | A2 | 4.652 | 4.720 | -1.4 % | 3.817 | 4.124 | -7.4 % |
| o21ai_2 | B1 | 4.751 | 4.522 | +5.1 % | 4.399 | 4.237 | +3.8 % |
| mux2i_1 | A0 | 2.327 | 2.315 | +0.5 % | 2.010 | 2.099 | -4.2 % |
| mux2i_1 | A1 | 2.496 | 2.364 | +5.6 % | 2.145 | 2.155 | -0.5 % |
| mux2i_1 | S | 4.864 | 4.829 | +0.7 % | 4.490 | 4.476 | +0.3 % |

## Rise and fall asymmetry

tPHL/tPLH of each pin on the fan-out benches, set out as the fan-out paper's Table III (Section VII.C). The rank is max(r, 1/r), so a ratio below 1 ranks as its inverse, and the edge named is the slower one.

The worst 10 pins and netlists, each at its worst fan-out:

| cell | pin | edge | point | measured (ps) | reference (ps) | difference (ps) | difference | tPHL/tPLH | rank |
|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A | tplh | FO1, plain | 51.13 | 130.98 | -79.9 | -61.0 % | 0.390 | 2.562 |
| nor3_1 | A | tplh | FO1, extracted | 77.64 | 189.81 | -112.2 | -59.1 % | 0.409 | 2.445 |
| a22oi_1 | B2 | tplh | FO1, plain | 47.30 | 114.02 | -66.7 | -58.5 % | 0.415 | 2.411 |
| nor3_1 | B | tplh | FO1, plain | 48.87 | 116.82 | -67.9 | -58.2 % | 0.418 | 2.390 |
| a22oi_1 | A2 | tplh | FO1, plain | 57.25 | 134.42 | -77.2 | -57.4 % | 0.426 | 2.348 |
| nor3_1 | B | tplh | FO1, extracted | 75.63 | 177.44 | -101.8 | -57.4 % | 0.426 | 2.346 |
| mux2i_1 | A0 | tplh | FO1, extracted | 59.18 | 133.26 | -74.1 | -55.6 % | 0.444 | 2.252 |
| mux2i_1 | A1 | tplh | FO1, extracted | 61.54 | 138.43 | -76.9 | -55.5 % | 0.445 | 2.249 |
| nor3_1 | C | tplh | FO8, plain | 206.73 | 463.94 | -257.2 | -55.4 % | 0.446 | 2.244 |
| mux2i_1 | A0 | tplh | FO1, plain | 44.26 | 98.75 | -54.5 | -55.2 % | 0.448 | 2.231 |

tPHL/tPLH, extracted:

| cell | pin | FO1 | FO2 | FO3 | FO4 | FO5 | FO6 | FO7 | FO8 |
|---|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A1 | 0.531 | 0.554 | 0.570 | 0.583 | 0.594 | 0.604 | 0.613 | 0.621 |
| a22oi_1 | A2 | 0.466 | 0.486 | 0.499 | 0.509 | 0.518 | 0.526 | 0.533 | 0.539 |
| a22oi_1 | B1 | 0.529 | 0.556 | 0.571 | 0.580 | 0.588 | 0.595 | 0.601 | 0.607 |
| a22oi_1 | B2 | 0.468 | 0.490 | 0.501 | 0.508 | 0.512 | 0.516 | 0.519 | 0.522 |
| inv_2 | A | 0.646 | 0.647 | 0.684 | 0.706 | 0.720 | 0.726 | 0.729 | 0.729 |
| mux2i_1 | A0 | 0.444 | 0.493 | 0.520 | 0.536 | 0.548 | 0.559 | 0.567 | 0.575 |
| mux2i_1 | A1 | 0.445 | 0.496 | 0.526 | 0.545 | 0.559 | 0.571 | 0.581 | 0.589 |
| mux2i_1 | S{!A0&A1} | 0.542 | 0.565 | 0.574 | 0.578 | 0.578 | 0.575 | 0.570 | 0.564 |
| mux2i_1 | S{A0&!A1} | 0.605 | 0.559 | 0.534 | 0.519 | 0.507 | 0.499 | 0.492 | 0.486 |
| nand2_4 | A | 0.732 | 0.735 | 0.755 | 0.763 | 0.763 | 0.762 | 0.762 | 0.761 |
| nand2_4 | B | 0.679 | 0.699 | 0.704 | 0.702 | 0.698 | 0.693 | 0.689 | 0.686 |
| nor3_1 | A | 0.409 | 0.429 | 0.443 | 0.454 | 0.462 | 0.469 | 0.474 | 0.478 |
| nor3_1 | B | 0.426 | 0.442 | 0.456 | 0.467 | 0.476 | 0.484 | 0.490 | 0.493 |
| nor3_1 | C | 0.457 | 0.456 | 0.458 | 0.463 | 0.468 | 0.472 | 0.474 | 0.473 |
| o21ai_2 | A1 | 0.524 | 0.543 | 0.551 | 0.557 | 0.561 | 0.564 | 0.567 | 0.570 |
| o21ai_2 | A2 | 0.521 | 0.540 | 0.547 | 0.549 | 0.550 | 0.549 | 0.548 | 0.546 |
| o21ai_2 | B1 | 0.997 | 0.927 | 0.899 | 0.876 | 0.862 | 0.850 | 0.840 | 0.832 |

tPHL/tPLH, plain:

| cell | pin | FO1 | FO2 | FO3 | FO4 | FO5 | FO6 | FO7 | FO8 |
|---|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A1 | 0.479 | 0.517 | 0.541 | 0.558 | 0.571 | 0.581 | 0.589 | 0.596 |
| a22oi_1 | A2 | 0.426 | 0.456 | 0.472 | 0.482 | 0.491 | 0.497 | 0.503 | 0.506 |
| a22oi_1 | B1 | 0.456 | 0.506 | 0.532 | 0.548 | 0.559 | 0.568 | 0.574 | 0.579 |
| a22oi_1 | B2 | 0.415 | 0.454 | 0.472 | 0.481 | 0.486 | 0.489 | 0.492 | 0.494 |
| inv_2 | A | 0.648 | 0.631 | 0.659 | 0.682 | 0.697 | 0.706 | 0.710 | 0.712 |
| mux2i_1 | A0 | 0.448 | 0.499 | 0.527 | 0.544 | 0.555 | 0.564 | 0.571 | 0.577 |
| mux2i_1 | A1 | 0.449 | 0.499 | 0.527 | 0.544 | 0.556 | 0.564 | 0.571 | 0.577 |
| mux2i_1 | S{!A0&A1} | 0.546 | 0.556 | 0.559 | 0.559 | 0.555 | 0.550 | 0.545 | 0.540 |
| mux2i_1 | S{A0&!A1} | 0.594 | 0.546 | 0.521 | 0.505 | 0.494 | 0.486 | 0.479 | 0.473 |
| nand2_4 | A | 0.731 | 0.707 | 0.729 | 0.743 | 0.747 | 0.746 | 0.745 | 0.744 |
| nand2_4 | B | 0.660 | 0.672 | 0.683 | 0.682 | 0.678 | 0.673 | 0.669 | 0.665 |
| nor3_1 | A | 0.390 | 0.413 | 0.428 | 0.440 | 0.447 | 0.451 | 0.454 | 0.456 |
| nor3_1 | B | 0.418 | 0.427 | 0.433 | 0.438 | 0.441 | 0.445 | 0.447 | 0.449 |
| nor3_1 | C | 0.464 | 0.452 | 0.446 | 0.449 | 0.451 | 0.452 | 0.450 | 0.446 |
| o21ai_2 | A1 | 0.517 | 0.531 | 0.536 | 0.537 | 0.538 | 0.540 | 0.541 | 0.541 |
| o21ai_2 | A2 | 0.508 | 0.533 | 0.540 | 0.542 | 0.540 | 0.537 | 0.533 | 0.530 |
| o21ai_2 | B1 | 1.036 | 0.920 | 0.890 | 0.873 | 0.856 | 0.841 | 0.829 | 0.819 |

## Non-monotonic shipped tables

Along load, every delay and transition of a shipped table must rise; along slew, a transition must. An equal step does not fall, and a fall however small is a finding. A delay that falls along slew is physics at light load, where the output crosses 50 % before a slow input does, so it is a finding only where the extracted run at the same two entries does not fall: 33 such falls are shared by the run and are not findings. Of the transitions that fall along slew, the run shares 136.

Findings: 331, of which 0 along load. The rank is the fall in ps.

The worst 10:

| cell | pin | edge | point | measured (ps) | reference (ps) | difference (ps) | difference | rank |
|---|---|---|---|---|---|---|---|---|
| nand2_4 | A | cell_fall | slew 0.650743 -> 1.5 ns, load 0.0162804 pF | 117.64 | 124.09 | -6.4 | -5.2 % | 6.450 |
| a22oi_1 | A1 | rise_transition | slew 0.282311 -> 0.650743 ns, load 0.0888161 pF | 1853.42 | 1859.76 | -6.3 | -0.3 % | 6.345 |
| a22oi_1 | A1 | rise_transition | slew 0.01 -> 0.0230506 ns, load 0.0888161 pF | 1853.29 | 1859.33 | -6.0 | -0.3 % | 6.046 |
| mux2i_1 | A1 | rise_transition | slew 0.0531329 -> 0.122474 ns, load 0.0686745 pF | 1433.01 | 1438.95 | -5.9 | -0.4 % | 5.940 |
| o21ai_2 | A2 | cell_fall | slew 0.650743 -> 1.5 ns, load 0.00834177 pF | 120.62 | 126.30 | -5.7 | -4.5 % | 5.679 |
| mux2i_1 | A1 | rise_transition | slew 0.282311 -> 0.650743 ns, load 0.0686745 pF | 1434.20 | 1439.78 | -5.6 | -0.4 % | 5.583 |
| a22oi_1 | A2 | rise_transition | slew 0.0531329 -> 0.122474 ns, load 0.0888161 pF | 1810.08 | 1815.54 | -5.5 | -0.3 % | 5.453 |
| a22oi_1 | B1 | rise_transition | slew 0.0230506 -> 0.0531329 ns, load 0.0888161 pF | 1820.33 | 1825.72 | -5.4 | -0.3 % | 5.393 |
| o21ai_2 | A2 | cell_fall | slew 0.282311 -> 0.650743 ns, load 0.0005 pF | 51.71 | 57.10 | -5.4 | -9.4 % | 5.389 |
| mux2i_1 | A0 | rise_transition | slew 0.282311 -> 0.650743 ns, load 0.0686745 pF | 1378.80 | 1384.01 | -5.2 | -0.4 % | 5.215 |

## Pre-layout error

The FO-n delay of each pin and edge on the kit's plain subcircuit (a pre-layout deck) against the extracted netlist, split by the devices netlist (extracted, capacitor cards removed) into the devices' junction capacitance (devices against plain) and wiring (extracted against devices), as the interconnect study's Section IV and Figure 12 take the increase of delay due to interconnect capacitance. Each difference is in % of its own reference; the picoseconds of junction and wiring add up to the whole.

The worst 10 pins and edges, each at its worst fan-out:

| cell | pin | edge | point | extracted (ps) | plain (ps) | devices (ps) | extracted against plain | junction | wiring |
|---|---|---|---|---|---|---|---|---|---|
| a22oi_1 | B1 | tphl | FO1 | 77.45 | 44.49 | 56.73 | +33.0 ps, +74.1 % | +12.2 ps, +27.5 % | +20.7 ps, +36.5 % |
| a22oi_1 | B2 | tphl | FO1 | 77.36 | 47.30 | 59.43 | +30.1 ps, +63.6 % | +12.1 ps, +25.7 % | +17.9 ps, +30.2 % |
| a22oi_1 | A1 | tphl | FO1 | 90.92 | 56.08 | 70.33 | +34.8 ps, +62.1 % | +14.2 ps, +25.4 % | +20.6 ps, +29.3 % |
| nor3_1 | C | tplh | FO1 | 136.75 | 86.93 | 103.50 | +49.8 ps, +57.3 % | +16.6 ps, +19.1 % | +33.2 ps, +32.1 % |
| a22oi_1 | A2 | tphl | FO1 | 89.04 | 57.25 | 70.92 | +31.8 ps, +55.5 % | +13.7 ps, +23.9 % | +18.1 ps, +25.5 % |
| nor3_1 | C | tphl | FO1 | 62.46 | 40.31 | 47.61 | +22.2 ps, +55.0 % | +7.3 ps, +18.1 % | +14.9 ps, +31.2 % |
| nor3_1 | B | tphl | FO1 | 75.63 | 48.87 | 57.20 | +26.8 ps, +54.8 % | +8.3 ps, +17.0 % | +18.4 ps, +32.2 % |
| nor3_1 | B | tplh | FO1 | 177.44 | 116.82 | 137.98 | +60.6 ps, +51.9 % | +21.2 ps, +18.1 % | +39.5 ps, +28.6 % |
| nor3_1 | A | tphl | FO1 | 77.64 | 51.13 | 60.05 | +26.5 ps, +51.9 % | +8.9 ps, +17.5 % | +17.6 ps, +29.3 % |
| a22oi_1 | B1 | tplh | FO1 | 146.47 | 97.58 | 117.34 | +48.9 ps, +50.1 % | +19.8 ps, +20.3 % | +29.1 ps, +24.8 % |

The largest junction part: a22oi_1 B1 tphl at FO1, +12.2 ps, +27.5 %.

The largest wiring part: nor3_1 B tphl at FO8, +92.2 ps, +41.6 %.

## Logical-effort misses

Fits that miss, each in signoff/pending with its error (reports/fit.md): nand2_4.A.rise.two-point.

## Figure

![kit error and asymmetry](findings.png)

The first four panels: the extracted run against the shipped table, in % of the kit entry, along load at the middle slew of the kit's index, one line an arc. The fifth: tPHL/tPLH of each pin on the extracted benches across fan-out. Written with the report (python -m calef findings, build/data/fanout.csv of 2026-12-20 22:43 UTC, commit 75a51ff).
