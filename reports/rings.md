# Ring oscillators

Made from the rings stage (`python -m calef rings`): build/data/rings.csv of 2026-12-21 01:47 UTC, sources at commit 27dab67; corner tt (1.8 V, 25 C). Cells: a22oi_1, inv_2, mux2i_1, nand2_4, nor3_1 and o21ai_2.

Not run: pins other than each cell's ring pin; rings of 11 stages in side states other than the ring pin's slowest.

## Rings

A ring is N stages of one cell, N odd, closed through the cell's ring pin, with every side pin tied to a rail in the side state given by the ring's Liberty `when`. At FOn each stage drives the next stage and n - 1 dummy copies of the cell at the far end of its wire, whose outputs are left open. The stages are joined by wires of one metal and one length, drawn at the close or the wide width, and each wire is a ladder of 20 pi sections.

| wire | metal | width (um) | length (um) |
|---|---|---|---|
| close | metal1 | 0.14 | 200 |
| wide | metal1 | 1 | 200 |

ngspice simulates the extracted netlists of the ring. The period is the mean of 5 periods between successive rises of stage 1's input, after the first 3, and a ring whose periods spread by more than 1 % of their mean fails. Over the same periods, tPLH and tPHL of one stage are taken from stage 1's input to stage 2's input, so each includes the wire.

OpenSTA times the cut lap: stages 1 to N driven from a port, with a copy of stage 1 and its dummies as the load of stage N, and a SPEF of the same ladders. The lap's input transition starts at the kit grid's middle slew and is set to the lap's own output transition until it moves less than 1 %, at most 5 times. The STA period is the lap delay for a rising start plus the lap delay for a falling start. The STA stage arcs are the arrival at stage 2's input. Each lap is timed on the project Liberty (CALEF) and on the kit's shipped Liberty (kit), and its SDF read back with no SPEF must give the same period within 0.0001 ns.

An error is the STA figure less the ngspice one, in % of ngspice. The worst stage error of a ring is the larger in size of its tPLH and tPHL errors, with its sign. A positive error means that STA is slower than ngspice.

The tools found on PATH when this report was written are OpenSTA 3.1.0 (`sta -version`) and ngspice 45 (`ngspice --version`).

## Periods

One row a ring, by cell, side state, N, FO and wire. The side state is none for a cell of one input.

| cell | pin | side state | N | FO | wire | ngspice period (ps) | STA period (ps) | error (%) | view period (ps) | view error (%) | STA less view (%) | worst stage error (%) | kit period (ps) | kit error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A2 | {A1&!B1&!B2} | 5 | 1 | close | 3383.2 | 3479.2 | +2.8 | 3288.2 | -2.8 | +5.8 | +8.4 | 3734.1 | +10.4 |
| a22oi_1 | A2 | {A1&!B1&!B2} | 5 | 1 | wide | 3962.2 | 4072.7 | +2.8 | 3853.1 | -2.8 | +5.7 | +8.4 | 4351.5 | +9.8 |
| a22oi_1 | A2 | {A1&!B1&!B2} | 5 | 4 | close | 4337.6 | 4410.4 | +1.7 | 4169.8 | -3.9 | +5.8 | +7.6 | 4761.3 | +9.8 |
| a22oi_1 | A2 | {A1&!B1&!B2} | 5 | 4 | wide | 4912.6 | 4983.4 | +1.4 | 4719.8 | -3.9 | +5.6 | +7.3 | 5376.1 | +9.4 |
| a22oi_1 | A2 | {A1&!B1&B2} | 5 | 1 | close | 3830.2 | 3810.0 | -0.5 | 3775.8 | -1.4 | +0.9 | -0.6 | 3734.1 | -2.5 |
| a22oi_1 | A2 | {A1&!B1&B2} | 5 | 1 | wide | 4501.6 | 4470.6 | -0.7 | 4436.1 | -1.5 | +0.8 | -0.9 | 4351.5 | -3.3 |
| a22oi_1 | A2 | {A1&!B1&B2} | 5 | 4 | close | 4942.6 | 4846.2 | -2.0 | 4811.8 | -2.6 | +0.7 | -2.3 | 4761.3 | -3.7 |
| a22oi_1 | A2 | {A1&!B1&B2} | 5 | 4 | wide | 5611.2 | 5486.5 | -2.2 | 5454.3 | -2.8 | +0.6 | -2.7 | 5376.1 | -4.2 |
| a22oi_1 | A2 | {A1&B1&!B2} | 5 | 1 | close | 3984.8 | 3923.1 | -1.6 | 3923.1 | -1.6 | +0.0 | -1.7 | 3734.1 | -6.3 |
| a22oi_1 | A2 | {A1&B1&!B2} | 5 | 1 | wide | 4656.6 | 4583.7 | -1.6 | 4583.7 | -1.6 | +0.0 | -1.6 | 4351.5 | -6.6 |
| a22oi_1 | A2 | {A1&B1&!B2} | 5 | 4 | close | 5095.5 | 4960.1 | -2.7 | 4960.1 | -2.7 | +0.0 | -2.7 | 4761.3 | -6.6 |
| a22oi_1 | A2 | {A1&B1&!B2} | 5 | 4 | wide | 5764.2 | 5600.3 | -2.8 | 5600.3 | -2.8 | +0.0 | -3.0 | 5376.1 | -6.7 |
| a22oi_1 | A2 | {A1&B1&!B2} | 11 | 1 | close | 8786.9 | 8630.7 | -1.8 | 8630.7 | -1.8 | +0.0 | -2.0 | 8215.1 | -6.5 |
| a22oi_1 | A2 | {A1&B1&!B2} | 11 | 1 | wide | 10265.4 | 10084.1 | -1.8 | 10084.1 | -1.8 | +0.0 | -1.9 | 9573.3 | -6.7 |
| a22oi_1 | A2 | {A1&B1&!B2} | 11 | 4 | close | 11234.1 | 10912.3 | -2.9 | 10912.3 | -2.9 | +0.0 | -2.9 | 10474.8 | -6.8 |
| a22oi_1 | A2 | {A1&B1&!B2} | 11 | 4 | wide | 12705.8 | 12320.6 | -3.0 | 12320.6 | -3.0 | +0.0 | -3.1 | 11827.5 | -6.9 |
| inv_2 | A | none | 5 | 1 | close | 1110.5 | 1057.2 | -4.8 | 1057.2 | -4.8 | +0.0 | -5.4 | 933.0 | -16.0 |
| inv_2 | A | none | 5 | 1 | wide | 1297.0 | 1232.5 | -5.0 | 1232.5 | -5.0 | +0.0 | -5.3 | 1092.3 | -15.8 |
| inv_2 | A | none | 5 | 4 | close | 1773.0 | 1652.3 | -6.8 | 1652.3 | -6.8 | +0.0 | -7.2 | 1457.7 | -17.8 |
| inv_2 | A | none | 5 | 4 | wide | 1944.4 | 1817.9 | -6.5 | 1817.9 | -6.5 | +0.0 | -7.2 | 1602.4 | -17.6 |
| inv_2 | A | none | 11 | 1 | close | 2444.2 | 2325.8 | -4.8 | 2325.8 | -4.8 | +0.0 | -5.4 | 2052.6 | -16.0 |
| inv_2 | A | none | 11 | 1 | wide | 2854.5 | 2711.5 | -5.0 | 2711.5 | -5.0 | +0.0 | -5.3 | 2403.0 | -15.8 |
| inv_2 | A | none | 11 | 4 | close | 3901.5 | 3635.2 | -6.8 | 3635.2 | -6.8 | +0.0 | -7.2 | 3206.9 | -17.8 |
| inv_2 | A | none | 11 | 4 | wide | 4278.6 | 3999.5 | -6.5 | 3999.5 | -6.5 | +0.0 | -7.2 | 3525.3 | -17.6 |
| mux2i_1 | S | {!A0&A1} | 5 | 1 | close | 4042.4 | 3995.4 | -1.2 | 3995.4 | -1.2 | +0.0 | -1.6 | 3838.1 | -5.1 |
| mux2i_1 | S | {!A0&A1} | 5 | 1 | wide | 4714.3 | 4655.5 | -1.2 | 4655.5 | -1.2 | +0.0 | -1.7 | 4491.0 | -4.7 |
| mux2i_1 | S | {!A0&A1} | 5 | 4 | close | 6367.5 | 6113.3 | -4.0 | 6113.3 | -4.0 | +0.0 | -4.6 | 5874.6 | -7.7 |
| mux2i_1 | S | {!A0&A1} | 5 | 4 | wide | 7029.9 | 6763.0 | -3.8 | 6763.0 | -3.8 | +0.0 | -4.3 | 6481.9 | -7.8 |
| mux2i_1 | S | {!A0&A1} | 11 | 1 | close | 8917.1 | 8789.9 | -1.4 | 8789.9 | -1.4 | +0.0 | -1.8 | 8443.8 | -5.3 |
| mux2i_1 | S | {!A0&A1} | 11 | 1 | wide | 10395.7 | 10242.0 | -1.5 | 10242.0 | -1.5 | +0.0 | -1.9 | 9880.2 | -5.0 |
| mux2i_1 | S | {!A0&A1} | 11 | 4 | close | 14036.1 | 13449.2 | -4.2 | 13449.2 | -4.2 | +0.0 | -4.7 | 12924.0 | -7.9 |
| mux2i_1 | S | {!A0&A1} | 11 | 4 | wide | 15493.8 | 14878.6 | -4.0 | 14878.6 | -4.0 | +0.0 | -4.5 | 14260.2 | -8.0 |
| nand2_4 | B | {A} | 5 | 1 | close | 1011.8 | 953.5 | -5.8 | 953.5 | -5.8 | +0.0 | -9.3 | 999.9 | -1.2 |
| nand2_4 | B | {A} | 5 | 1 | wide | 1108.6 | 1046.7 | -5.6 | 1046.7 | -5.6 | +0.0 | -8.8 | 1099.5 | -0.8 |
| nand2_4 | B | {A} | 5 | 4 | close | 1778.3 | 1629.3 | -8.4 | 1629.3 | -8.4 | +0.0 | -11.6 | 1711.2 | -3.8 |
| nand2_4 | B | {A} | 5 | 4 | wide | 1843.0 | 1701.7 | -7.7 | 1701.7 | -7.7 | +0.0 | -10.6 | 1788.5 | -3.0 |
| nand2_4 | B | {A} | 11 | 1 | close | 2229.7 | 2097.8 | -5.9 | 2097.8 | -5.9 | +0.0 | -9.3 | 2199.8 | -1.3 |
| nand2_4 | B | {A} | 11 | 1 | wide | 2442.7 | 2302.8 | -5.7 | 2302.8 | -5.7 | +0.0 | -8.8 | 2418.9 | -1.0 |
| nand2_4 | B | {A} | 11 | 4 | close | 3918.2 | 3584.5 | -8.5 | 3584.5 | -8.5 | +0.0 | -11.7 | 3764.7 | -3.9 |
| nand2_4 | B | {A} | 11 | 4 | wide | 4060.4 | 3743.7 | -7.8 | 3743.7 | -7.8 | +0.0 | -10.7 | 3934.7 | -3.1 |
| nor3_1 | A | {!B&!C} | 5 | 1 | close | 4559.2 | 4621.9 | +1.4 | 4621.9 | +1.4 | +0.0 | +2.3 | 4065.9 | -10.8 |
| nor3_1 | A | {!B&!C} | 5 | 1 | wide | 5396.9 | 5468.3 | +1.3 | 5468.3 | +1.3 | +0.0 | +2.1 | 4839.4 | -10.3 |
| nor3_1 | A | {!B&!C} | 5 | 4 | close | 6063.6 | 6025.5 | -0.6 | 6025.5 | -0.6 | +0.0 | -5.1 | 5318.0 | -12.3 |
| nor3_1 | A | {!B&!C} | 5 | 4 | wide | 6899.0 | 6871.4 | -0.4 | 6871.4 | -0.4 | +0.0 | -4.1 | 6014.9 | -12.8 |
| nor3_1 | A | {!B&!C} | 11 | 1 | close | 10066.9 | 10168.1 | +1.0 | 10168.1 | +1.0 | +0.0 | +1.9 | 8944.9 | -11.1 |
| nor3_1 | A | {!B&!C} | 11 | 1 | wide | 11912.0 | 12030.3 | +1.0 | 12030.3 | +1.0 | +0.0 | +1.8 | 10646.7 | -10.6 |
| nor3_1 | A | {!B&!C} | 11 | 4 | close | 13376.9 | 13256.2 | -0.9 | 13256.2 | -0.9 | +0.0 | -5.4 | 11699.6 | -12.5 |
| nor3_1 | A | {!B&!C} | 11 | 4 | wide | 15216.7 | 15117.1 | -0.7 | 15117.1 | -0.7 | +0.0 | -4.4 | 13232.8 | -13.0 |
| o21ai_2 | A1 | {!A2&B1} | 5 | 1 | close | 2363.2 | 2353.4 | -0.4 | 2353.4 | -0.4 | +0.0 | -1.2 | 2294.3 | -2.9 |
| o21ai_2 | A1 | {!A2&B1} | 5 | 1 | wide | 2692.7 | 2669.3 | -0.9 | 2669.3 | -0.9 | +0.0 | -1.1 | 2594.0 | -3.7 |
| o21ai_2 | A1 | {!A2&B1} | 5 | 4 | close | 3540.7 | 3461.8 | -2.2 | 3461.8 | -2.2 | +0.0 | -2.6 | 3344.1 | -5.6 |
| o21ai_2 | A1 | {!A2&B1} | 5 | 4 | wide | 3859.4 | 3772.3 | -2.3 | 3772.3 | -2.3 | +0.0 | -2.3 | 3648.8 | -5.5 |
| o21ai_2 | A1 | {!A2&B1} | 11 | 1 | close | 5215.6 | 5177.5 | -0.7 | 5177.5 | -0.7 | +0.0 | -1.4 | 5047.5 | -3.2 |
| o21ai_2 | A1 | {!A2&B1} | 11 | 1 | wide | 5940.3 | 5872.5 | -1.1 | 5872.5 | -1.1 | +0.0 | -1.4 | 5706.8 | -3.9 |
| o21ai_2 | A1 | {!A2&B1} | 11 | 4 | close | 7810.7 | 7616.0 | -2.5 | 7616.0 | -2.5 | +0.0 | -2.9 | 7357.1 | -5.8 |
| o21ai_2 | A1 | {!A2&B1} | 11 | 4 | wide | 8511.9 | 8299.1 | -2.5 | 8299.1 | -2.5 | +0.0 | -2.6 | 8027.3 | -5.7 |

## Gate

The ring gate holds abs(STA period - ngspice period), in % of ngspice, to at most 10 %, the specification's limit, on both laps of every ring: on the project Liberty and on the ring's state view. The signoff gate also takes every committed row, while this report judges the rows of its own table.

The worst lap error on the project Liberty is -8.5 % on the nand2_4 ring on B {A}, N = 11, FO4, close wire. The worst on the state views is -8.5 % on the nand2_4 ring on B {A}, N = 11, FO4, close wire. The gate passes.

The worst lap error on the kit's Liberty is -17.8 % on the inv_2 ring on A with no side pin, N = 11, FO4, close wire, past the same bound. The kit's figure is given for comparison and is not a gate.

## State views

The lap's Verilog ties every side pin to a constant, so one timing group of the ring pin is enabled: the one whose `when` holds, or the pin's only group where it has one side state. OpenSTA 3.1.0 takes that group's delay, but passes on from the output the largest slew over every timing group of the driven pin, the disabled ones included, so the next stage is timed with another state's edge. Each lap is therefore timed a second time on the ring's state view: the project Liberty in which the ring cell's timing groups from the ring pin are reduced to the one whose `when` holds under the ring's ties, or to the pin's only group where it has one state. Every other cell and pin is left as it is.

The lap on the project Liberty departs from the lap on the view in 8 of 56 rings, by +5.8 % at most, on the a22oi_1 ring on A2 {A1&!B1&!B2}, N = 5, FO1, close wire. The column STA less view of the periods table gives each ring's figure, in % of the view's period.

The two laps give the same period in 48 rings, of the cells a22oi_1, inv_2, mux2i_1, nand2_4, nor3_1 and o21ai_2.

A team whose own ring or path ties the side pins of a cell writes the view for it with the command below, here for a22oi_1 driven on A1 with A2 = 1 and B1 = B2 = 0, and reads the view in place of the project Liberty. The command refuses a pin the cell lacks, a garbled state, a state under which the output does not follow the pin, and a state that no timing group covers.

    python -m calef.liberty.view --cell a22oi_1 --pin A1 --when 'A2&!B1&!B2' --lib liberty/calef_sky130hd_tt.lib --out a22oi_1_A1.lib

## Stage arcs

For each cell, one stage of the ring with the largest worst stage error in size, so that the edge the project Liberty misses can be seen.

| cell | ring | ngspice tPLH (ps) | STA tPLH (ps) | tPLH error (%) | ngspice tPHL (ps) | STA tPHL (ps) | tPHL error (%) |
|---|---|---|---|---|---|---|---|
| a22oi_1 | A2 {A1&!B1&!B2}, N = 5, FO1, close wire | 411.3 | 408.2 | -0.8 | 265.3 | 287.6 | +8.4 |
| inv_2 | A, N = 11, FO4, wide wire | 229.7 | 213.1 | -7.2 | 159.3 | 150.5 | -5.5 |
| mux2i_1 | S {!A0&A1}, N = 11, FO4, close wire | 809.7 | 778.3 | -3.9 | 466.3 | 444.4 | -4.7 |
| nand2_4 | B {A}, N = 11, FO4, close wire | 209.2 | 184.7 | -11.7 | 147.1 | 141.1 | -4.0 |
| nor3_1 | A {!B&!C}, N = 11, FO4, close wire | 843.1 | 852.3 | +1.1 | 373.0 | 352.8 | -5.4 |
| o21ai_2 | A1 {!A2&B1}, N = 11, FO4, close wire | 451.1 | 440.8 | -2.3 | 259.0 | 251.6 | -2.9 |

## Side states

The ngspice period of the rings of one cell, N, FO and wire built in more than one side state. The spread is the largest period less the least, in % of the least.

| cell | pin | N | FO | wire | states | least period (ps) | its state | largest period (ps) | its state | spread (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A2 | 5 | 1 | close | 3 | 3383.2 | {A1&!B1&!B2} | 3984.8 | {A1&B1&!B2} | 17.78 |
| a22oi_1 | A2 | 5 | 1 | wide | 3 | 3962.2 | {A1&!B1&!B2} | 4656.6 | {A1&B1&!B2} | 17.53 |
| a22oi_1 | A2 | 5 | 4 | close | 3 | 4337.6 | {A1&!B1&!B2} | 5095.5 | {A1&B1&!B2} | 17.47 |
| a22oi_1 | A2 | 5 | 4 | wide | 3 | 4912.6 | {A1&!B1&!B2} | 5764.2 | {A1&B1&!B2} | 17.33 |

The kit's lap gives one period over the side states of 4 of these 4 groups.

## Figure

![STA period against ngspice period](rings.png)

The STA period of every ring against its ngspice period, in ps on log scales, on the project Liberty (CALEF), on the ring's state view (view) and on the kit's Liberty (kit), with the line y = x and the lines 10 % above and below it. Written with the report (build/data/rings.csv of 2026-12-21 01:47 UTC, commit 27dab67).
