# Timed paths

Made from the paths stage (`python -m calef paths`): build/data/paths.csv of 2026-12-20 22:53 UTC, sources at commit 75a51ff; corner tt (1.8 V, 25 C). Cells: a22oi_1, inv_2, mux2i_1, nand2_4, nor3_1 and o21ai_2. The table holds 272 rows from 17 decks.

The tools found on PATH when this report was written are OpenSTA 3.1.0 (`sta -version`) and ngspice 45 (`ngspice --version`).

Not run: side states other than the one the fan-out stage kept for each pin and timing_sense; the plain and devices netlists.

## Benches

A fan-out bench FOn is an ideal ramp of the kit grid's middle slew into a shaping stage, which is the same cell at FOn, driving the cell under test. The cell drives n copies of itself, each loaded by one copy. Every side pin is tied to a rail in the side state of the row, given as its Liberty `when`. The benches of one pin, timing_sense and side state stand in one ngspice deck on the extracted netlist. The table's benches run from FO1 to FO8.

The path runs from the bench input through the shaping stage and the cell to the cell's output. The edge of a row is the edge at the bench input, which is also the edge at the cell's output. The cell's own share of the path runs from the shaping stage's output to the cell's output.

The ngspice path and the cell's share are the `.measure` figures of the fan-out stage's run of the deck. OpenSTA times the same benches from a Verilog netlist with the input transition of the deck's ramp, on the project Liberty (CALEF) and on the kit's shipped Liberty (kit). The benches have no wire, so no SPEF is read.

An error is the STA figure less the ngspice one, in % of ngspice. A positive error means that STA is slower than ngspice.

## Gate

The timed-paths gate holds abs(STA path - ngspice path), in % of ngspice, on the project Liberty to at most 10 %, the specification's limit, over every row.

The worst path error is -7.49 % on mux2i_1 A0, {A1&!S}, negative_unate, FO8, rise. It is within the bound, so the gate passes.

The worst path error on the kit's Liberty is -18.35 % on nor3_1 B, {!A&!C}, negative_unate, FO8, fall, past the same bound. The kit's figure is given for comparison and is not a gate.

## Worst paths

The 10 rows of the table by the size of the path error, largest first. The cell error is that of the cell's own share, and the kit error that of the path on the kit's Liberty.

| cell | pin | side state | timing_sense | FO | edge | ngspice path (ps) | STA path (ps) | error (%) | cell error (%) | kit error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | {A1&!S} | negative_unate | 8 | rise | 603.5 | 558.3 | -7.5 | -10.3 | -9.3 |
| mux2i_1 | A1 | {A0&S} | negative_unate | 8 | rise | 637.0 | 591.6 | -7.1 | -9.9 | -8.2 |
| mux2i_1 | A0 | {A1&!S} | negative_unate | 7 | rise | 544.4 | 506.3 | -7.0 | -9.8 | -8.7 |
| mux2i_1 | A1 | {A0&S} | negative_unate | 7 | rise | 573.8 | 535.9 | -6.6 | -9.3 | -7.6 |
| a22oi_1 | B2 | {A1&!A2&B1} | negative_unate | 8 | rise | 649.5 | 607.5 | -6.5 | -9.0 | -8.9 |
| mux2i_1 | A0 | {A1&!S} | negative_unate | 6 | rise | 485.3 | 454.6 | -6.3 | -9.0 | -8.1 |
| o21ai_2 | A2 | {!A1&B1} | negative_unate | 8 | rise | 578.1 | 543.2 | -6.0 | -8.1 | -5.5 |
| a22oi_1 | B1 | {A1&!A2&B2} | negative_unate | 8 | rise | 633.7 | 595.6 | -6.0 | -9.0 | -9.1 |
| mux2i_1 | A1 | {A0&S} | negative_unate | 6 | rise | 510.7 | 480.2 | -6.0 | -8.6 | -6.7 |
| a22oi_1 | B2 | {A1&!A2&B1} | negative_unate | 7 | rise | 589.3 | 554.2 | -6.0 | -8.4 | -8.5 |

## Cells

For each cell, its worst path and the error of the same pin, side state and edge over fan-out: at the least and the largest fan-out run, and its range over every fan-out run.

| cell | worst path | error (%) | fan-outs | error at the least (%) | error at the largest (%) | range (%) |
|---|---|---|---|---|---|---|
| a22oi_1 | B2, {A1&!A2&B1}, negative_unate, FO8, rise | -6.5 | FO1 to FO8 | -2.9 | -6.5 | -6.5 to -2.8 |
| inv_2 | A, no side pin, negative_unate, FO1, rise | +5.1 | FO1 to FO8 | +5.1 | -1.0 | -1.0 to +5.1 |
| mux2i_1 | A0, {A1&!S}, negative_unate, FO8, rise | -7.5 | FO1 to FO8 | -3.3 | -7.5 | -7.5 to -2.8 |
| nand2_4 | B, {A}, negative_unate, FO8, rise | -5.6 | FO1 to FO8 | -0.7 | -5.6 | -5.6 to -0.5 |
| nor3_1 | B, {!A&!C}, negative_unate, FO2, rise | +4.9 | FO1 to FO8 | +4.1 | +1.5 | +1.5 to +4.9 |
| o21ai_2 | A2, {!A1&B1}, negative_unate, FO8, rise | -6.0 | FO1 to FO8 | -0.7 | -6.0 | -6.0 to -0.6 |

## Figure

![Path error against fan-out](paths.png)

The path error on the project Liberty against fan-out, in %, one panel a cell and one line a pin, side state and edge (rise solid, fall dashed), with the bound of ±10 % dotted. Written with the report (build/data/paths.csv of 2026-12-20 22:53 UTC, commit 75a51ff).
