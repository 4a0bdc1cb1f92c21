# Wire delays

Made from the wires stage (`python -m calef wires`): build/data/wires.csv of 2026-12-20 22:45 UTC, build/data/wire_rc.csv of 2026-12-20 22:44 UTC and build/data/idsat.csv of 2026-12-20 22:44 UTC, with the slews of build/kit/tt.json, sources at commit 75a51ff; corner tt (1.8 V, 25 C). Cells: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1.

Each wire is drawn alone in Magic, checked against the kit's DRC and extracted, and it is simulated as a ladder of 20 pi sections. A bare wire is driven by an ideal step at its near end with its far end open. Each cell drives the wire from its ring pin in its ring state, and the far end carries a receiver, a copy of the cell loaded by one more copy. The linear runs replace the cell by a resistor, R_eq or R_eq/ln 2, and the receiver by its input capacitance from the Cin bench, on every wire and with no wire, where the resistor drives the capacitance alone. They are solved by modified nodal analysis (the solver) and by ngspice on the same network. The bare wires and the linear runs take an ideal step, and their delay is the far end's 50 % crossing after it. The transistor runs simulate the extracted cell on every wire and with no wire, driven once by a ramp of the kit grid's first slew (0.01 ns) and once by a ramp of its middle slew (0.122474 ns), and their delay is taken from the input's threshold to the far end's.

The driver check takes the first-slew runs, the grid's nearest to the step of the linear runs. The driver finding sets the linear runs against the middle-slew runs, and the close and wide comparison and the figure take the middle-slew runs too. The second model is given under both slews.

Not run: pins other than each cell's ring pin, and side states other than its ring state; input slews other than the kit grid's first and middle.

## Wires

r is read from one wire 10000 um long of each metal and width, because Magic writes a node's lumped resistance in whole ohms, and R is r times the length. C is taken from each wire's own extraction. Metals carry Magic's layer names.

| metal | width (um) | length (um) | R (ohm) | C (fF) | r (ohm/um) | c (fF/um) |
|---|---|---|---|---|---|---|
| metal1 | 0.14 | 50 | 44.65 | 4.25 | 0.8929 | 0.0850 |
| metal1 | 0.14 | 200 | 178.58 | 16.96 | 0.8929 | 0.0848 |
| metal1 | 0.14 | 500 | 446.45 | 42.39 | 0.8929 | 0.0848 |
| metal1 | 0.14 | 1000 | 892.90 | 84.76 | 0.8929 | 0.0848 |
| metal1 | 1 | 50 | 6.25 | 5.43 | 0.1250 | 0.1085 |
| metal1 | 1 | 200 | 25.00 | 21.47 | 0.1250 | 0.1073 |
| metal1 | 1 | 500 | 62.50 | 53.54 | 0.1250 | 0.1071 |
| metal1 | 1 | 1000 | 125.00 | 107.00 | 0.1250 | 0.1070 |
| metal2 | 0.14 | 50 | 44.65 | 3.91 | 0.8929 | 0.0782 |
| metal2 | 0.14 | 200 | 178.58 | 15.60 | 0.8929 | 0.0780 |
| metal2 | 0.14 | 500 | 446.45 | 39.00 | 0.8929 | 0.0780 |
| metal2 | 0.14 | 1000 | 892.90 | 77.98 | 0.8929 | 0.0780 |
| metal2 | 1 | 50 | 6.25 | 4.73 | 0.1250 | 0.0945 |
| metal2 | 1 | 200 | 25.00 | 18.68 | 0.1250 | 0.0934 |
| metal2 | 1 | 500 | 62.50 | 46.59 | 0.1250 | 0.0932 |
| metal2 | 1 | 1000 | 125.00 | 93.10 | 0.1250 | 0.0931 |

## Drivers

R_eq = VDD/(2 IDSAT) (the fan-out paper, Section II.B, equations 5 to 7). The pull-down's R_n drives the falling output and the pull-up's R_p the rising one. Each is measured on the ring pin with the other inputs in the ring state. The slews are the first and middle of the kit grid (index_1 of the cell's cell_rise).

| cell | ring pin | side state | IDSAT_n (mA) | IDSAT_p (mA) | R_n (ohm) | R_p (ohm) | first slew (ns) | middle slew (ns) |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A | none | 0.5923 | 0.2675 | 1519 | 3365 | 0.01 | 0.122474 |
| nand2_4 | B | {A} | 0.7041 | 0.5349 | 1278 | 1682 | 0.01 | 0.122474 |
| nor3_1 | A | {!B&!C} | 0.2962 | 0.0406 | 3039 | 22184 | 0.01 | 0.122474 |
| a22oi_1 | A2 | {A1&B1&!B2} | 0.1760 | 0.0629 | 5113 | 14308 | 0.01 | 0.122474 |
| o21ai_2 | A1 | {!A2&B1} | 0.3521 | 0.1258 | 2556 | 7154 | 0.01 | 0.122474 |
| mux2i_1 | S | {!A0&A1} | 0.1760 | 0.0629 | 5113 | 14308 | 0.01 | 0.122474 |

## Delays

Bare wires, in ps. The Elmore estimate is 0.38 r c L^2 (the fan-out paper, Section II.D, equation 14), and its error is in % of ngspice.

| metal | width (um) | length (um) | ngspice (ps) | solver (ps) | Elmore (ps) | Elmore error |
|---|---|---|---|---|---|---|
| metal1 | 0.14 | 50 | 0.072 | 0.072 | 0.072 | +0.3 % |
| metal1 | 0.14 | 200 | 1.147 | 1.147 | 1.151 | +0.3 % |
| metal1 | 0.14 | 500 | 7.167 | 7.167 | 7.191 | +0.3 % |
| metal1 | 0.14 | 1000 | 28.663 | 28.663 | 28.759 | +0.3 % |
| metal1 | 1 | 50 | 0.013 | 0.013 | 0.013 | +0.3 % |
| metal1 | 1 | 200 | 0.203 | 0.203 | 0.204 | +0.3 % |
| metal1 | 1 | 500 | 1.267 | 1.267 | 1.272 | +0.3 % |
| metal1 | 1 | 1000 | 5.066 | 5.066 | 5.082 | +0.3 % |
| metal2 | 0.14 | 50 | 0.066 | 0.066 | 0.066 | +0.3 % |
| metal2 | 0.14 | 200 | 1.055 | 1.055 | 1.059 | +0.3 % |
| metal2 | 0.14 | 500 | 6.594 | 6.594 | 6.616 | +0.3 % |
| metal2 | 0.14 | 1000 | 26.371 | 26.371 | 26.459 | +0.3 % |
| metal2 | 1 | 50 | 0.011 | 0.011 | 0.011 | +0.3 % |
| metal2 | 1 | 200 | 0.177 | 0.177 | 0.177 | +0.3 % |
| metal2 | 1 | 500 | 1.103 | 1.103 | 1.106 | +0.3 % |
| metal2 | 1 | 1000 | 4.407 | 4.407 | 4.422 | +0.3 % |

In each cell's table, the columns of an edge are the solver and ngspice with the R_eq source, the solver with R_eq/ln 2, and the transistor runs under the first and the middle slew, all in ps. The first row is the network with no wire.

### inv_2 A

The receiver's input capacitance at the far end is 4.32 fF on the fall and 4.69 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 4.6 | 4.6 | 6.6 | 16.8 | 40.6 | 10.9 | 10.9 | 15.8 | 33.9 | 82.2 |
| metal1 | 0.14 | 50 | 9.2 | 9.2 | 13.2 | 24.0 | 55.7 | 21.1 | 21.1 | 30.3 | 50.7 | 101.5 |
| metal1 | 0.14 | 200 | 24.2 | 24.2 | 34.1 | 45.5 | 86.8 | 52.4 | 52.4 | 74.7 | 99.7 | 150.2 |
| metal1 | 0.14 | 500 | 58.2 | 58.2 | 80.0 | 90.3 | 133.0 | 119.0 | 119.0 | 167.6 | 198.5 | 249.5 |
| metal1 | 0.14 | 1000 | 126.9 | 126.9 | 168.5 | 171.1 | 213.8 | 242.0 | 242.0 | 334.4 | 369.6 | 421.1 |
| metal1 | 1 | 50 | 10.3 | 10.3 | 14.9 | 25.8 | 59.0 | 23.6 | 23.6 | 34.1 | 55.2 | 105.9 |
| metal1 | 1 | 200 | 27.5 | 27.5 | 39.5 | 52.0 | 94.3 | 61.3 | 61.3 | 88.3 | 115.7 | 166.1 |
| metal1 | 1 | 500 | 62.5 | 62.5 | 89.5 | 104.2 | 147.0 | 137.4 | 137.4 | 197.5 | 235.2 | 286.3 |
| metal1 | 1 | 1000 | 123.0 | 123.0 | 174.9 | 192.2 | 235.1 | 266.3 | 266.3 | 381.6 | 434.8 | 486.7 |
| metal2 | 0.14 | 50 | 8.9 | 8.9 | 12.7 | 23.4 | 54.6 | 20.3 | 20.3 | 29.2 | 49.4 | 100.2 |
| metal2 | 0.14 | 200 | 22.7 | 22.7 | 32.0 | 43.3 | 84.0 | 49.1 | 49.1 | 70.0 | 94.6 | 145.1 |
| metal2 | 0.14 | 500 | 54.1 | 54.1 | 74.3 | 84.5 | 127.2 | 110.5 | 110.5 | 155.6 | 185.6 | 236.6 |
| metal2 | 0.14 | 1000 | 117.3 | 117.3 | 155.7 | 159.0 | 201.6 | 223.8 | 223.8 | 309.2 | 343.2 | 394.6 |
| metal2 | 1 | 50 | 9.6 | 9.6 | 13.8 | 24.7 | 57.0 | 22.0 | 22.0 | 31.7 | 52.5 | 103.2 |
| metal2 | 1 | 200 | 24.5 | 24.5 | 35.2 | 47.5 | 89.2 | 54.8 | 54.8 | 78.9 | 105.3 | 155.7 |
| metal2 | 1 | 500 | 55.0 | 55.0 | 78.7 | 92.9 | 135.7 | 121.0 | 121.0 | 173.9 | 209.4 | 260.4 |
| metal2 | 1 | 1000 | 107.7 | 107.7 | 153.1 | 169.5 | 212.4 | 233.2 | 233.2 | 334.1 | 383.2 | 434.9 |

### nand2_4 B

The receiver's input capacitance at the far end is 8.47 fF on the fall and 9.39 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 7.5 | 7.5 | 10.8 | 33.4 | 61.7 | 10.9 | 10.9 | 15.8 | 49.5 | 100.2 |
| metal1 | 0.14 | 50 | 11.6 | 11.6 | 16.6 | 39.5 | 69.7 | 16.3 | 16.3 | 23.3 | 57.7 | 108.7 |
| metal1 | 0.14 | 200 | 24.9 | 24.9 | 34.9 | 57.8 | 91.2 | 33.2 | 33.2 | 46.8 | 83.5 | 134.4 |
| metal1 | 0.14 | 500 | 55.5 | 55.5 | 75.5 | 96.5 | 130.9 | 71.1 | 71.1 | 97.9 | 136.6 | 187.6 |
| metal1 | 0.14 | 1000 | 118.5 | 118.5 | 155.1 | 167.1 | 201.7 | 146.4 | 146.4 | 195.0 | 231.9 | 283.1 |
| metal1 | 1 | 50 | 12.4 | 12.4 | 17.8 | 40.9 | 71.6 | 17.3 | 17.3 | 25.0 | 59.7 | 110.7 |
| metal1 | 1 | 200 | 26.9 | 26.9 | 38.6 | 62.8 | 96.7 | 36.4 | 36.4 | 52.3 | 90.5 | 141.4 |
| metal1 | 1 | 500 | 56.7 | 56.7 | 81.0 | 106.6 | 141.3 | 75.2 | 75.2 | 107.7 | 151.2 | 202.4 |
| metal1 | 1 | 1000 | 108.5 | 108.5 | 153.7 | 180.4 | 215.6 | 142.0 | 142.0 | 202.1 | 253.0 | 304.6 |
| metal2 | 0.14 | 50 | 11.3 | 11.3 | 16.2 | 39.0 | 69.1 | 15.9 | 15.9 | 22.7 | 57.0 | 108.1 |
| metal2 | 0.14 | 200 | 23.6 | 23.6 | 33.0 | 56.0 | 89.1 | 31.5 | 31.5 | 44.4 | 80.9 | 131.7 |
| metal2 | 0.14 | 500 | 51.9 | 51.9 | 70.5 | 91.6 | 126.0 | 66.6 | 66.6 | 91.6 | 129.9 | 180.9 |
| metal2 | 0.14 | 1000 | 110.1 | 110.1 | 144.0 | 156.8 | 191.4 | 136.0 | 136.0 | 181.2 | 217.8 | 269.0 |
| metal2 | 1 | 50 | 11.7 | 11.7 | 16.9 | 39.9 | 70.4 | 16.5 | 16.5 | 23.8 | 58.4 | 109.4 |
| metal2 | 1 | 200 | 24.4 | 24.4 | 35.1 | 59.0 | 92.6 | 33.1 | 33.1 | 47.6 | 85.3 | 136.1 |
| metal2 | 1 | 500 | 50.4 | 50.4 | 71.9 | 97.2 | 131.8 | 66.9 | 66.9 | 95.8 | 138.2 | 189.3 |
| metal2 | 1 | 1000 | 95.4 | 95.4 | 135.3 | 161.5 | 196.5 | 125.1 | 125.1 | 178.0 | 226.9 | 278.4 |

### nor3_1 A

The receiver's input capacitance at the far end is 2.25 fF on the fall and 2.55 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 4.7 | 4.7 | 6.8 | 27.2 | 65.7 | 39.1 | 39.1 | 56.5 | 171.9 | 210.8 |
| metal1 | 0.14 | 50 | 13.8 | 13.8 | 19.9 | 42.9 | 85.4 | 104.6 | 104.6 | 150.9 | 273.1 | 311.5 |
| metal1 | 0.14 | 200 | 42.0 | 42.0 | 59.9 | 86.8 | 129.7 | 301.5 | 301.5 | 434.3 | 572.4 | 613.1 |
| metal1 | 0.14 | 500 | 102.3 | 102.3 | 144.0 | 173.6 | 216.3 | 699.3 | 699.3 | 1005.2 | 1166.6 | 1210.2 |
| metal1 | 0.14 | 1000 | 214.9 | 214.9 | 296.1 | 323.2 | 365.4 | 1374.4 | 1374.4 | 1968.7 | 2161.9 | 2206.6 |
| metal1 | 1 | 50 | 16.2 | 16.2 | 23.4 | 47.0 | 90.0 | 122.6 | 122.6 | 176.9 | 301.1 | 339.5 |
| metal1 | 1 | 200 | 50.2 | 50.2 | 72.3 | 100.8 | 143.6 | 369.5 | 369.5 | 532.9 | 676.9 | 717.9 |
| metal1 | 1 | 500 | 119.0 | 119.0 | 171.0 | 205.8 | 248.4 | 863.9 | 863.9 | 1245.7 | 1422.4 | 1466.1 |
| metal1 | 1 | 1000 | 235.7 | 235.7 | 337.6 | 380.4 | 422.5 | 1690.0 | 1690.0 | 2435.7 | 2663.5 | 2708.7 |
| metal2 | 0.14 | 50 | 13.1 | 13.1 | 18.9 | 41.7 | 84.1 | 99.4 | 99.4 | 143.3 | 265.0 | 303.4 |
| metal2 | 0.14 | 200 | 39.0 | 39.0 | 55.7 | 82.3 | 125.2 | 280.6 | 280.6 | 404.1 | 540.7 | 581.2 |
| metal2 | 0.14 | 500 | 94.6 | 94.6 | 133.1 | 162.3 | 205.0 | 646.6 | 646.6 | 929.4 | 1087.3 | 1131.0 |
| metal2 | 0.14 | 1000 | 198.3 | 198.3 | 273.1 | 300.1 | 342.4 | 1267.7 | 1267.7 | 1815.9 | 2003.5 | 2048.0 |
| metal2 | 1 | 50 | 14.7 | 14.7 | 21.2 | 44.5 | 87.3 | 111.8 | 111.8 | 161.3 | 284.4 | 322.8 |
| metal2 | 1 | 200 | 44.3 | 44.3 | 63.8 | 91.7 | 134.5 | 326.6 | 326.6 | 471.1 | 611.9 | 652.7 |
| metal2 | 1 | 500 | 104.1 | 104.1 | 149.7 | 183.2 | 225.8 | 756.8 | 756.8 | 1091.2 | 1260.8 | 1304.2 |
| metal2 | 1 | 1000 | 205.7 | 205.7 | 294.6 | 335.3 | 377.5 | 1475.5 | 1475.5 | 2126.6 | 2340.9 | 2386.0 |

### a22oi_1 A2

The receiver's input capacitance at the far end is 2.14 fF on the fall and 2.35 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 7.6 | 7.6 | 11.0 | 51.9 | 84.8 | 23.3 | 23.3 | 33.6 | 157.6 | 203.7 |
| metal1 | 0.14 | 50 | 22.8 | 22.8 | 32.8 | 76.1 | 110.0 | 65.6 | 65.6 | 94.5 | 223.2 | 269.5 |
| metal1 | 0.14 | 200 | 69.2 | 69.2 | 99.2 | 146.5 | 180.7 | 193.0 | 193.0 | 277.8 | 418.8 | 466.1 |
| metal1 | 0.14 | 500 | 166.1 | 166.1 | 236.0 | 287.1 | 321.9 | 452.0 | 452.0 | 648.4 | 808.9 | 857.6 |
| metal1 | 0.14 | 1000 | 339.6 | 339.6 | 475.9 | 527.6 | 562.4 | 895.6 | 895.6 | 1278.1 | 1464.4 | 1513.3 |
| metal1 | 1 | 50 | 26.9 | 26.9 | 38.7 | 82.5 | 116.5 | 77.1 | 77.1 | 111.3 | 241.4 | 287.7 |
| metal1 | 1 | 200 | 83.9 | 83.9 | 121.0 | 170.0 | 204.4 | 236.4 | 236.4 | 341.0 | 486.5 | 534.1 |
| metal1 | 1 | 500 | 198.8 | 198.8 | 286.1 | 343.1 | 377.9 | 555.7 | 555.7 | 801.1 | 973.2 | 1022.8 |
| metal1 | 1 | 1000 | 392.3 | 392.3 | 563.6 | 632.2 | 667.0 | 1090.0 | 1090.0 | 1570.1 | 1785.8 | 1835.2 |
| metal2 | 0.14 | 50 | 21.6 | 21.6 | 31.1 | 74.2 | 108.1 | 62.2 | 62.2 | 89.7 | 217.9 | 264.2 |
| metal2 | 0.14 | 200 | 64.3 | 64.3 | 92.2 | 139.1 | 173.3 | 179.5 | 179.5 | 258.3 | 398.1 | 445.3 |
| metal2 | 0.14 | 500 | 153.5 | 153.5 | 218.0 | 268.6 | 303.3 | 417.8 | 417.8 | 599.3 | 757.3 | 805.7 |
| metal2 | 0.14 | 1000 | 313.2 | 313.1 | 438.9 | 490.0 | 524.7 | 826.0 | 826.0 | 1178.7 | 1360.3 | 1409.3 |
| metal2 | 1 | 50 | 24.4 | 24.4 | 35.2 | 78.7 | 112.6 | 70.2 | 70.2 | 101.2 | 230.6 | 276.8 |
| metal2 | 1 | 200 | 74.0 | 74.0 | 106.7 | 154.9 | 189.2 | 208.8 | 208.8 | 301.1 | 444.1 | 491.5 |
| metal2 | 1 | 500 | 174.0 | 174.0 | 250.4 | 305.5 | 340.4 | 486.6 | 486.6 | 701.4 | 868.4 | 917.1 |
| metal2 | 1 | 1000 | 342.4 | 342.4 | 491.8 | 557.2 | 592.1 | 951.4 | 951.4 | 1370.4 | 1575.0 | 1624.3 |

### o21ai_2 A1

The receiver's input capacitance at the far end is 4.59 fF on the fall and 5.03 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 8.1 | 8.1 | 11.7 | 44.6 | 77.8 | 25.0 | 25.0 | 36.0 | 120.9 | 163.9 |
| metal1 | 0.14 | 50 | 15.9 | 15.9 | 22.8 | 56.9 | 91.5 | 46.3 | 46.3 | 66.6 | 154.0 | 198.1 |
| metal1 | 0.14 | 200 | 40.0 | 40.0 | 56.9 | 92.9 | 128.3 | 111.0 | 111.0 | 159.2 | 253.6 | 298.4 |
| metal1 | 0.14 | 500 | 92.4 | 92.4 | 129.2 | 165.5 | 201.2 | 244.4 | 244.4 | 348.5 | 452.1 | 498.0 |
| metal1 | 0.14 | 1000 | 191.6 | 191.6 | 261.7 | 291.8 | 327.8 | 478.9 | 478.9 | 676.0 | 787.9 | 834.6 |
| metal1 | 1 | 50 | 17.8 | 17.8 | 25.6 | 60.1 | 94.9 | 51.9 | 51.9 | 74.9 | 163.1 | 207.2 |
| metal1 | 1 | 200 | 46.5 | 46.5 | 66.9 | 104.2 | 139.7 | 131.7 | 131.7 | 189.9 | 287.1 | 332.1 |
| metal1 | 1 | 500 | 104.6 | 104.6 | 150.2 | 191.2 | 227.1 | 292.0 | 292.0 | 420.6 | 532.1 | 578.5 |
| metal1 | 1 | 1000 | 203.5 | 203.5 | 291.0 | 336.6 | 372.8 | 561.3 | 561.3 | 807.3 | 939.6 | 987.4 |
| metal2 | 0.14 | 50 | 15.3 | 15.3 | 21.9 | 56.0 | 90.5 | 44.6 | 44.6 | 64.2 | 151.3 | 195.4 |
| metal2 | 0.14 | 200 | 37.5 | 37.5 | 53.4 | 89.1 | 124.5 | 104.1 | 104.1 | 149.4 | 243.1 | 287.9 |
| metal2 | 0.14 | 500 | 85.8 | 85.8 | 119.9 | 156.1 | 191.7 | 227.0 | 227.0 | 323.7 | 426.0 | 471.8 |
| metal2 | 0.14 | 1000 | 177.2 | 177.2 | 242.0 | 272.5 | 308.4 | 442.9 | 442.9 | 625.1 | 735.4 | 781.8 |
| metal2 | 1 | 50 | 16.5 | 16.5 | 23.8 | 58.1 | 92.8 | 48.4 | 48.4 | 69.9 | 157.6 | 201.7 |
| metal2 | 1 | 200 | 41.5 | 41.5 | 59.8 | 96.6 | 132.1 | 117.9 | 117.9 | 169.9 | 265.7 | 310.6 |
| metal2 | 1 | 500 | 92.1 | 92.1 | 132.2 | 172.5 | 208.3 | 257.4 | 257.4 | 370.7 | 479.2 | 525.3 |
| metal2 | 1 | 1000 | 178.2 | 178.2 | 254.8 | 299.0 | 335.1 | 491.7 | 491.7 | 707.1 | 834.2 | 881.5 |

### mux2i_1 S

The receiver's input capacitance at the far end is 4.49 fF on the fall and 4.86 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 15.9 | 15.9 | 23.0 | 54.9 | 88.8 | 48.2 | 48.2 | 69.6 | 151.7 | 198.4 |
| metal1 | 0.14 | 50 | 31.2 | 31.2 | 44.9 | 79.1 | 113.5 | 90.6 | 90.6 | 130.6 | 219.2 | 266.0 |
| metal1 | 0.14 | 200 | 77.8 | 77.8 | 111.5 | 149.5 | 184.2 | 218.3 | 218.3 | 314.1 | 415.9 | 463.7 |
| metal1 | 0.14 | 500 | 175.2 | 175.2 | 248.8 | 290.2 | 325.3 | 477.8 | 477.8 | 685.3 | 808.1 | 857.1 |
| metal1 | 0.14 | 1000 | 349.5 | 349.5 | 489.6 | 530.1 | 565.2 | 922.4 | 922.4 | 1315.8 | 1466.9 | 1515.8 |
| metal1 | 1 | 50 | 35.2 | 35.2 | 50.7 | 85.5 | 120.0 | 102.1 | 102.1 | 147.3 | 237.4 | 284.3 |
| metal1 | 1 | 200 | 92.3 | 92.3 | 133.0 | 173.0 | 207.8 | 261.4 | 261.4 | 377.0 | 483.8 | 531.9 |
| metal1 | 1 | 500 | 207.2 | 207.2 | 298.3 | 346.0 | 381.2 | 580.8 | 580.8 | 837.2 | 972.6 | 1022.5 |
| metal1 | 1 | 1000 | 400.9 | 400.9 | 575.8 | 635.0 | 670.0 | 1115.2 | 1115.2 | 1606.3 | 1788.0 | 1837.5 |
| metal2 | 0.14 | 50 | 30.0 | 30.0 | 43.2 | 77.2 | 111.6 | 87.2 | 87.2 | 125.8 | 213.9 | 260.6 |
| metal2 | 0.14 | 200 | 72.9 | 72.9 | 104.5 | 142.1 | 176.8 | 204.8 | 204.8 | 294.6 | 395.0 | 442.8 |
| metal2 | 0.14 | 500 | 162.6 | 162.6 | 230.8 | 271.7 | 306.8 | 443.6 | 443.6 | 636.2 | 756.3 | 805.0 |
| metal2 | 0.14 | 1000 | 323.1 | 323.1 | 452.5 | 492.6 | 527.7 | 852.7 | 852.7 | 1216.4 | 1362.5 | 1411.5 |
| metal2 | 1 | 50 | 32.7 | 32.7 | 47.2 | 81.6 | 116.1 | 95.1 | 95.1 | 137.3 | 226.5 | 273.3 |
| metal2 | 1 | 200 | 82.4 | 82.4 | 118.7 | 157.9 | 192.7 | 233.8 | 233.8 | 337.1 | 441.2 | 489.1 |
| metal2 | 1 | 500 | 182.4 | 182.4 | 262.5 | 308.6 | 343.8 | 511.6 | 511.6 | 737.5 | 867.1 | 916.4 |
| metal2 | 1 | 1000 | 350.9 | 350.9 | 504.0 | 560.0 | 595.2 | 976.6 | 976.6 | 1406.7 | 1576.6 | 1626.0 |

## Gates

A gate passes when its worst figure is at most its bound, the specification's limit. A gate whose worst figure is past its bound is missed.

| gate | figure | worst | bound | worst network | result |
|---|---|---|---|---|---|
| solver | abs(solver - ngspice) / max(3 % of ngspice, 1 ps), every linear network | 0.000182 | 1 | nand2_4 fall, source r_eq, metal2 0.14 um x 1000 um | pass |
| elmore | abs(Elmore - ngspice) in % of ngspice, bare wires | 0.34 % | 5.00 % | bare wire, metal1 1 um x 50 um | pass |
| driver | abs(R_eq/ln 2 solver - transistor) in % of the transistor run under the first slew, heaviest network of each cell and edge | 20.15 % | 25.00 % | nand2_4 rise, source r_eq_ln2, metal1 1 um x 1000 um: 202.1 ps against 253 ps (-20.1 %) | pass |

Every gate passes.

## Driver check

The driver figure of each cell and edge is the R_eq/ln 2 solver delay set against the transistor run under the first slew (0.01 ns), in % of the run, on its heaviest network, the wire of most capacitance, which must hold at least 80 fF. Its error is held to the driver gate's bound of 25 %. The last column is the cell's own delay under the same slew, its transistor run with no wire.

| cell | edge | heaviest wire | wire C (fF) | R_eq/ln 2 solver (ps) | transistor, first slew (ps) | error | result | no wire, transistor, first slew (ps) |
|---|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 1 um x 1000 um | 107.00 | 174.9 | 192.2 | -9.0 % | pass | 16.8 |
| inv_2 | rise | metal1 1 um x 1000 um | 107.00 | 381.6 | 434.8 | -12.2 % | pass | 33.9 |
| nand2_4 | fall | metal1 1 um x 1000 um | 107.00 | 153.7 | 180.4 | -14.8 % | pass | 33.4 |
| nand2_4 | rise | metal1 1 um x 1000 um | 107.00 | 202.1 | 253.0 | -20.1 % | pass | 49.5 |
| nor3_1 | fall | metal1 1 um x 1000 um | 107.00 | 337.6 | 380.4 | -11.3 % | pass | 27.2 |
| nor3_1 | rise | metal1 1 um x 1000 um | 107.00 | 2435.7 | 2663.5 | -8.6 % | pass | 171.9 |
| a22oi_1 | fall | metal1 1 um x 1000 um | 107.00 | 563.6 | 632.2 | -10.8 % | pass | 51.9 |
| a22oi_1 | rise | metal1 1 um x 1000 um | 107.00 | 1570.1 | 1785.8 | -12.1 % | pass | 157.6 |
| o21ai_2 | fall | metal1 1 um x 1000 um | 107.00 | 291.0 | 336.6 | -13.5 % | pass | 44.6 |
| o21ai_2 | rise | metal1 1 um x 1000 um | 107.00 | 807.3 | 939.6 | -14.1 % | pass | 120.9 |
| mux2i_1 | fall | metal1 1 um x 1000 um | 107.00 | 575.8 | 635.0 | -9.3 % | pass | 54.9 |
| mux2i_1 | rise | metal1 1 um x 1000 um | 107.00 | 1606.3 | 1788.0 | -10.2 % | pass | 151.7 |

0 of the 12 cells and edges miss the bound.

## Driver finding

The solver with the R_eq source is set against the transistor run of the same cell, edge and wire under the middle slew (0.122474 ns), in % of the run, with the R_eq/ln 2 source and the second model beside it. The R_eq error runs from -85.3 % to -37.6 %, the R_eq/ln 2 error runs from -79.0 % to -10.1 %, and the second model's error runs from -22.3 % to +2.1 %. The R_eq error is a finding and not a gate.

A linear source carries none of the driver's own delay under its input edge, because it steps at once while the cell's output moves only after its input ramp has turned the devices on. That delay is the transistor run with no wire, given in each cell's delay table, and it weighs most on short wires.

The second model adds it back. Its delay is the transistor run with no wire of the same cell, edge and slew, plus the wire's part of the R_eq/ln 2 solver delay, which is that network's delay less the delay of the same source into the receiver alone. Its error is in % of the transistor run of the wire under the same slew. It is given under both slews and is not a gate.

### Middle slew

| cell | edge | metal | width (um) | 50 um, R_eq | 50 um, R_eq/ln 2 | 50 um, second model | 200 um, R_eq | 200 um, R_eq/ln 2 | 200 um, second model | 500 um, R_eq | 500 um, R_eq/ln 2 | 500 um, second model | 1000 um, R_eq | 1000 um, R_eq/ln 2 | 1000 um, second model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 | 0.14 | -83.4 % | -76.2 % | -15.0 % | -72.1 % | -60.6 % | -21.4 % | -56.2 % | -39.8 % | -14.2 % | -40.7 % | -21.2 % | -5.3 % |
| inv_2 | fall | metal1 | 1 | -82.5 % | -74.8 % | -17.1 % | -70.9 % | -58.1 % | -22.0 % | -57.5 % | -39.1 % | -15.9 % | -47.7 % | -25.6 % | -11.1 % |
| inv_2 | fall | metal2 | 0.14 | -83.7 % | -76.7 % | -14.3 % | -73.0 % | -61.9 % | -21.4 % | -57.5 % | -41.6 % | -14.8 % | -41.8 % | -22.8 % | -5.9 % |
| inv_2 | fall | metal2 | 1 | -83.2 % | -75.8 % | -16.0 % | -72.5 % | -60.5 % | -22.3 % | -59.5 % | -42.0 % | -16.9 % | -49.3 % | -27.9 % | -11.9 % |
| inv_2 | rise | metal1 | 0.14 | -79.2 % | -70.1 % | -4.7 % | -65.2 % | -50.3 % | -6.1 % | -52.3 % | -32.8 % | -6.2 % | -42.5 % | -20.6 % | -4.8 % |
| inv_2 | rise | metal1 | 1 | -77.7 % | -67.8 % | -5.1 % | -63.1 % | -46.8 % | -6.9 % | -52.0 % | -31.0 % | -7.8 % | -45.3 % | -21.6 % | -7.9 % |
| inv_2 | rise | metal2 | 0.14 | -79.8 % | -70.9 % | -4.6 % | -66.2 % | -51.7 % | -6.0 % | -53.3 % | -34.2 % | -6.2 % | -43.3 % | -21.7 % | -4.8 % |
| inv_2 | rise | metal2 | 1 | -78.7 % | -69.3 % | -5.0 % | -64.8 % | -49.3 % | -6.7 % | -53.5 % | -33.2 % | -7.7 % | -46.4 % | -23.2 % | -7.9 % |
| nand2_4 | fall | metal1 | 0.14 | -83.3 % | -76.2 % | -3.2 % | -72.7 % | -61.8 % | -6.0 % | -57.6 % | -42.4 % | -3.5 % | -41.3 % | -23.1 % | +2.1 % |
| nand2_4 | fall | metal1 | 1 | -82.7 % | -75.1 % | -4.0 % | -72.2 % | -60.0 % | -7.4 % | -59.9 % | -42.7 % | -6.7 % | -49.7 % | -28.7 % | -5.1 % |
| nand2_4 | fall | metal2 | 0.14 | -83.6 % | -76.6 % | -3.0 % | -73.5 % | -62.9 % | -5.8 % | -58.8 % | -44.0 % | -3.7 % | -42.5 % | -24.7 % | +1.8 % |
| nand2_4 | fall | metal2 | 1 | -83.3 % | -76.0 % | -3.7 % | -73.6 % | -62.1 % | -7.2 % | -61.8 % | -45.4 % | -6.8 % | -51.4 % | -31.2 % | -5.3 % |
| nand2_4 | rise | metal1 | 0.14 | -85.0 % | -78.5 % | -0.9 % | -75.3 % | -65.2 % | -2.3 % | -62.1 % | -47.8 % | -2.8 % | -48.3 % | -31.1 % | -1.3 % |
| nand2_4 | rise | metal1 | 1 | -84.3 % | -77.4 % | -1.2 % | -74.3 % | -63.0 % | -3.3 % | -62.9 % | -46.8 % | -5.1 % | -53.4 % | -33.7 % | -6.0 % |
| nand2_4 | rise | metal2 | 0.14 | -85.3 % | -79.0 % | -0.8 % | -76.1 % | -66.3 % | -2.2 % | -63.2 % | -49.4 % | -2.7 % | -49.4 % | -32.6 % | -1.3 % |
| nand2_4 | rise | metal2 | 1 | -84.9 % | -78.2 % | -1.1 % | -75.7 % | -65.0 % | -3.0 % | -64.7 % | -49.4 % | -4.8 % | -55.1 % | -36.1 % | -5.8 % |
| nor3_1 | fall | metal1 | 0.14 | -83.8 % | -76.7 % | -7.8 % | -67.6 % | -53.8 % | -8.4 % | -52.7 % | -33.4 % | -6.2 % | -41.2 % | -19.0 % | -2.9 % |
| nor3_1 | fall | metal1 | 1 | -82.0 % | -74.0 % | -8.6 % | -65.0 % | -49.6 % | -8.6 % | -52.1 % | -31.2 % | -7.4 % | -44.2 % | -20.1 % | -6.2 % |
| nor3_1 | fall | metal2 | 0.14 | -84.4 % | -77.6 % | -7.5 % | -68.8 % | -55.5 % | -8.5 % | -53.8 % | -35.1 % | -6.4 % | -42.1 % | -20.2 % | -3.0 % |
| nor3_1 | fall | metal2 | 1 | -83.1 % | -75.7 % | -8.2 % | -67.0 % | -52.5 % | -8.7 % | -53.9 % | -33.7 % | -7.6 % | -45.5 % | -22.0 % | -6.4 % |
| nor3_1 | rise | metal1 | 0.14 | -66.4 % | -51.6 % | -2.0 % | -50.8 % | -29.2 % | -4.0 % | -42.2 % | -16.9 % | -4.2 % | -37.7 % | -10.8 % | -3.8 % |
| nor3_1 | rise | metal1 | 1 | -63.9 % | -47.9 % | -2.4 % | -48.5 % | -25.8 % | -4.3 % | -41.1 % | -15.0 % | -4.5 % | -37.6 % | -10.1 % | -4.4 % |
| nor3_1 | rise | metal2 | 0.14 | -67.2 % | -52.7 % | -1.9 % | -51.7 % | -30.5 % | -3.9 % | -42.8 % | -17.8 % | -4.2 % | -38.1 % | -11.3 % | -3.8 % |
| nor3_1 | rise | metal2 | 1 | -65.4 % | -50.0 % | -2.2 % | -50.0 % | -27.8 % | -4.2 % | -42.0 % | -16.3 % | -4.5 % | -38.2 % | -10.9 % | -4.4 % |
| a22oi_1 | fall | metal1 | 0.14 | -79.3 % | -70.2 % | -3.1 % | -61.7 % | -45.1 % | -4.3 % | -48.4 % | -26.7 % | -3.8 % | -39.6 % | -15.4 % | -2.2 % |
| a22oi_1 | fall | metal1 | 1 | -76.9 % | -66.7 % | -3.4 % | -58.9 % | -40.8 % | -4.7 % | -47.4 % | -24.3 % | -4.7 % | -41.2 % | -15.5 % | -4.4 % |
| a22oi_1 | fall | metal2 | 0.14 | -80.0 % | -71.2 % | -3.0 % | -62.9 % | -46.8 % | -4.2 % | -49.4 % | -28.1 % | -3.8 % | -40.3 % | -16.4 % | -2.3 % |
| a22oi_1 | fall | metal2 | 1 | -78.4 % | -68.8 % | -3.2 % | -60.9 % | -43.6 % | -4.6 % | -48.9 % | -26.4 % | -4.7 % | -42.2 % | -16.9 % | -4.5 % |
| a22oi_1 | rise | metal1 | 0.14 | -75.7 % | -64.9 % | -1.8 % | -58.6 % | -40.4 % | -3.9 % | -47.3 % | -24.4 % | -4.6 % | -40.8 % | -15.5 % | -4.3 % |
| a22oi_1 | rise | metal1 | 1 | -73.2 % | -61.3 % | -2.2 % | -55.7 % | -36.2 % | -4.3 % | -45.7 % | -21.7 % | -5.0 % | -40.6 % | -14.4 % | -5.2 % |
| a22oi_1 | rise | metal2 | 0.14 | -76.5 % | -66.1 % | -1.7 % | -59.7 % | -42.0 % | -3.8 % | -48.1 % | -25.6 % | -4.5 % | -41.4 % | -16.4 % | -4.3 % |
| a22oi_1 | rise | metal2 | 1 | -74.6 % | -63.4 % | -2.0 % | -57.5 % | -38.7 % | -4.1 % | -46.9 % | -23.5 % | -5.0 % | -41.4 % | -15.6 % | -5.2 % |
| o21ai_2 | fall | metal1 | 0.14 | -82.6 % | -75.1 % | -2.9 % | -68.8 % | -55.6 % | -4.2 % | -54.1 % | -35.8 % | -3.0 % | -41.5 % | -20.2 % | +0.0 % |
| o21ai_2 | fall | metal1 | 1 | -81.3 % | -73.0 % | -3.4 % | -66.7 % | -52.1 % | -4.8 % | -54.0 % | -33.9 % | -4.8 % | -45.4 % | -21.9 % | -4.2 % |
| o21ai_2 | fall | metal2 | 0.14 | -83.1 % | -75.7 % | -2.7 % | -69.9 % | -57.2 % | -4.1 % | -55.3 % | -37.4 % | -3.0 % | -42.5 % | -21.5 % | -0.1 % |
| o21ai_2 | fall | metal2 | 1 | -82.2 % | -74.3 % | -3.2 % | -68.6 % | -54.8 % | -4.8 % | -55.8 % | -36.5 % | -4.8 % | -46.8 % | -24.0 % | -4.3 % |
| o21ai_2 | rise | metal1 | 0.14 | -76.6 % | -66.4 % | -1.8 % | -62.8 % | -46.6 % | -3.8 % | -50.9 % | -30.0 % | -4.3 % | -42.6 % | -19.0 % | -3.7 % |
| o21ai_2 | rise | metal1 | 1 | -75.0 % | -63.9 % | -2.2 % | -60.3 % | -42.8 % | -4.3 % | -49.5 % | -27.3 % | -5.2 % | -43.1 % | -18.2 % | -5.3 % |
| o21ai_2 | rise | metal2 | 0.14 | -77.2 % | -67.1 % | -1.7 % | -63.8 % | -48.1 % | -3.7 % | -51.9 % | -31.4 % | -4.3 % | -43.4 % | -20.0 % | -3.7 % |
| o21ai_2 | rise | metal2 | 1 | -76.0 % | -65.4 % | -2.0 % | -62.1 % | -45.3 % | -4.1 % | -51.0 % | -29.4 % | -5.1 % | -44.2 % | -19.8 % | -5.3 % |
| mux2i_1 | fall | metal1 | 0.14 | -72.5 % | -60.4 % | -2.5 % | -57.7 % | -39.5 % | -3.8 % | -46.1 % | -23.5 % | -3.3 % | -38.2 % | -13.4 % | -1.7 % |
| mux2i_1 | fall | metal1 | 1 | -70.7 % | -57.7 % | -2.9 % | -55.6 % | -36.0 % | -4.3 % | -45.6 % | -21.8 % | -4.5 % | -40.2 % | -14.1 % | -4.2 % |
| mux2i_1 | fall | metal2 | 0.14 | -73.1 % | -61.3 % | -2.4 % | -58.7 % | -40.9 % | -3.7 % | -47.0 % | -24.8 % | -3.3 % | -38.8 % | -14.2 % | -1.8 % |
| mux2i_1 | fall | metal2 | 1 | -71.8 % | -59.4 % | -2.7 % | -57.3 % | -38.4 % | -4.2 % | -46.9 % | -23.6 % | -4.5 % | -41.0 % | -15.3 % | -4.3 % |
| mux2i_1 | rise | metal1 | 0.14 | -65.9 % | -50.9 % | -2.4 % | -52.9 % | -32.3 % | -4.5 % | -44.2 % | -20.0 % | -5.0 % | -39.2 % | -13.2 % | -4.7 % |
| mux2i_1 | rise | metal1 | 1 | -64.1 % | -48.2 % | -2.9 % | -50.8 % | -29.1 % | -4.9 % | -43.2 % | -18.1 % | -5.5 % | -39.3 % | -12.6 % | -5.6 % |
| mux2i_1 | rise | metal2 | 0.14 | -66.5 % | -51.7 % | -2.3 % | -53.8 % | -33.5 % | -4.4 % | -44.9 % | -21.0 % | -5.0 % | -39.6 % | -13.8 % | -4.7 % |
| mux2i_1 | rise | metal2 | 1 | -65.2 % | -49.8 % | -2.6 % | -52.2 % | -31.1 % | -4.7 % | -44.2 % | -19.5 % | -5.5 % | -39.9 % | -13.5 % | -5.6 % |

### First slew

The second model is set against the transistor run of the same cell, edge and wire under the first slew (0.01 ns), in % of the run. Its error runs from -8.3 % to +6.3 %.

| cell | edge | metal | width (um) | 50 um | 200 um | 500 um | 1000 um |
|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 | 0.14 | -2.3 % | -2.6 % | -0.1 % | +4.4 % |
| inv_2 | fall | metal1 | 1 | -3.1 % | -4.4 % | -4.3 % | -3.7 % |
| inv_2 | fall | metal2 | 0.14 | -2.2 % | -2.5 % | -0.1 % | +4.4 % |
| inv_2 | fall | metal2 | 1 | -2.9 % | -4.3 % | -4.3 % | -3.7 % |
| inv_2 | rise | metal1 | 0.14 | -4.6 % | -7.0 % | -6.5 % | -4.6 % |
| inv_2 | rise | metal1 | 1 | -5.5 % | -8.0 % | -8.3 % | -8.1 % |
| inv_2 | rise | metal2 | 0.14 | -4.4 % | -6.8 % | -6.4 % | -4.6 % |
| inv_2 | rise | metal2 | 1 | -5.1 % | -7.9 % | -8.3 % | -8.1 % |
| nand2_4 | fall | metal1 | 0.14 | -0.7 % | -0.7 % | +1.6 % | +6.3 % |
| nand2_4 | fall | metal1 | 1 | -1.2 % | -2.5 % | -2.8 % | -2.3 % |
| nand2_4 | fall | metal2 | 0.14 | -0.6 % | -0.6 % | +1.6 % | +6.3 % |
| nand2_4 | fall | metal2 | 1 | -1.1 % | -2.3 % | -2.7 % | -2.2 % |
| nand2_4 | rise | metal1 | 0.14 | -1.1 % | -3.6 % | -3.6 % | -1.4 % |
| nand2_4 | rise | metal1 | 1 | -1.8 % | -5.0 % | -6.5 % | -6.8 % |
| nand2_4 | rise | metal2 | 0.14 | -0.9 % | -3.4 % | -3.5 % | -1.3 % |
| nand2_4 | rise | metal2 | 1 | -1.4 % | -4.6 % | -6.3 % | -6.7 % |
| nor3_1 | fall | metal1 | 0.14 | -6.2 % | -7.6 % | -5.4 % | -2.1 % |
| nor3_1 | fall | metal1 | 1 | -6.9 % | -8.0 % | -7.0 % | -5.9 % |
| nor3_1 | fall | metal2 | 0.14 | -6.0 % | -7.6 % | -5.4 % | -2.2 % |
| nor3_1 | fall | metal2 | 1 | -6.6 % | -8.1 % | -7.2 % | -6.1 % |
| nor3_1 | rise | metal1 | 0.14 | -2.5 % | -4.0 % | -3.9 % | -3.6 % |
| nor3_1 | rise | metal1 | 1 | -2.9 % | -4.2 % | -4.3 % | -4.2 % |
| nor3_1 | rise | metal2 | 0.14 | -2.3 % | -3.9 % | -3.9 % | -3.6 % |
| nor3_1 | rise | metal2 | 1 | -2.7 % | -4.1 % | -4.3 % | -4.2 % |
| a22oi_1 | fall | metal1 | 0.14 | -3.1 % | -4.3 % | -3.6 % | -2.0 % |
| a22oi_1 | fall | metal1 | 1 | -3.5 % | -4.8 % | -4.7 % | -4.4 % |
| a22oi_1 | fall | metal2 | 0.14 | -3.0 % | -4.3 % | -3.6 % | -2.1 % |
| a22oi_1 | fall | metal2 | 1 | -3.3 % | -4.7 % | -4.6 % | -4.4 % |
| a22oi_1 | rise | metal1 | 0.14 | -2.1 % | -4.0 % | -4.5 % | -4.3 % |
| a22oi_1 | rise | metal1 | 1 | -2.5 % | -4.4 % | -4.9 % | -5.1 % |
| a22oi_1 | rise | metal2 | 0.14 | -1.9 % | -4.0 % | -4.5 % | -4.2 % |
| a22oi_1 | rise | metal2 | 1 | -2.3 % | -4.3 % | -4.9 % | -5.1 % |
| o21ai_2 | fall | metal1 | 0.14 | -2.1 % | -3.3 % | -2.0 % | +1.0 % |
| o21ai_2 | fall | metal1 | 1 | -2.6 % | -4.2 % | -4.3 % | -3.8 % |
| o21ai_2 | fall | metal2 | 0.14 | -2.0 % | -3.2 % | -2.1 % | +0.9 % |
| o21ai_2 | fall | metal2 | 1 | -2.4 % | -4.1 % | -4.3 % | -3.8 % |
| o21ai_2 | rise | metal1 | 0.14 | -1.6 % | -3.7 % | -4.1 % | -3.4 % |
| o21ai_2 | rise | metal1 | 1 | -2.1 % | -4.3 % | -5.0 % | -5.1 % |
| o21ai_2 | rise | metal2 | 0.14 | -1.5 % | -3.6 % | -4.1 % | -3.5 % |
| o21ai_2 | rise | metal2 | 1 | -1.8 % | -4.1 % | -4.9 % | -5.1 % |
| mux2i_1 | fall | metal1 | 0.14 | -2.8 % | -4.1 % | -3.3 % | -1.6 % |
| mux2i_1 | fall | metal1 | 1 | -3.3 % | -4.7 % | -4.6 % | -4.3 % |
| mux2i_1 | fall | metal2 | 0.14 | -2.7 % | -4.0 % | -3.3 % | -1.7 % |
| mux2i_1 | fall | metal2 | 1 | -3.1 % | -4.6 % | -4.6 % | -4.3 % |
| mux2i_1 | rise | metal1 | 0.14 | -3.0 % | -4.7 % | -5.0 % | -4.7 % |
| mux2i_1 | rise | metal1 | 1 | -3.4 % | -5.1 % | -5.5 % | -5.6 % |
| mux2i_1 | rise | metal2 | 0.14 | -2.8 % | -4.6 % | -5.0 % | -4.7 % |
| mux2i_1 | rise | metal2 | 1 | -3.2 % | -5.0 % | -5.5 % | -5.6 % |

The second model's worst error under the first slew is -8.3 % on inv_2 rise, metal1 1 um x 500 um, under 0.01 ns, and under the middle slew -22.3 % on inv_2 fall, metal2 1 um x 200 um, under 0.122474 ns.

## Close and wide wires

Transistor runs under the middle slew (0.122474 ns) of the close (0.14 um) and wide (1 um) wire of each metal and length, set out as in the fan-out paper, Section VIII, Table V. The average is (tPLH + tPHL)/2. The wire's part is each edge less the no-wire run of the same cell, edge and slew, averaged the same way. The change is the wide average against the close one, in % of the close one. A positive change means that the wide wire is slower, which happens when its added capacitance outweighs its lower resistance behind a driver whose resistance dominates.

| cell | metal | length (um) | close tPLH (ps) | close tPHL (ps) | close average (ps) | wide tPLH (ps) | wide tPHL (ps) | wide average (ps) | close wire's part (ps) | wide wire's part (ps) | change |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | metal1 | 50 | 101.5 | 55.7 | 78.6 | 105.9 | 59.0 | 82.5 | 17.2 | 21.0 | +4.9 % |
| inv_2 | metal1 | 200 | 150.2 | 86.8 | 118.5 | 166.1 | 94.3 | 130.2 | 57.1 | 68.8 | +9.9 % |
| inv_2 | metal1 | 500 | 249.5 | 133.0 | 191.3 | 286.3 | 147.0 | 216.6 | 129.8 | 155.2 | +13.3 % |
| inv_2 | metal1 | 1000 | 421.1 | 213.8 | 317.5 | 486.7 | 235.1 | 360.9 | 256.1 | 299.4 | +13.7 % |
| inv_2 | metal2 | 50 | 100.2 | 54.6 | 77.4 | 103.2 | 57.0 | 80.1 | 16.0 | 18.7 | +3.5 % |
| inv_2 | metal2 | 200 | 145.1 | 84.0 | 114.6 | 155.7 | 89.2 | 122.5 | 53.1 | 61.0 | +6.9 % |
| inv_2 | metal2 | 500 | 236.6 | 127.2 | 181.9 | 260.4 | 135.7 | 198.0 | 120.5 | 136.6 | +8.9 % |
| inv_2 | metal2 | 1000 | 394.6 | 201.6 | 298.1 | 434.9 | 212.4 | 323.6 | 236.7 | 262.2 | +8.5 % |
| nand2_4 | metal1 | 50 | 108.7 | 69.7 | 89.2 | 110.7 | 71.6 | 91.2 | 8.3 | 10.2 | +2.2 % |
| nand2_4 | metal1 | 200 | 134.4 | 91.2 | 112.8 | 141.4 | 96.7 | 119.0 | 31.8 | 38.1 | +5.6 % |
| nand2_4 | metal1 | 500 | 187.6 | 130.9 | 159.3 | 202.4 | 141.3 | 171.9 | 78.3 | 90.9 | +7.9 % |
| nand2_4 | metal1 | 1000 | 283.1 | 201.7 | 242.4 | 304.6 | 215.6 | 260.1 | 161.5 | 179.1 | +7.3 % |
| nand2_4 | metal2 | 50 | 108.1 | 69.1 | 88.6 | 109.4 | 70.4 | 89.9 | 7.6 | 8.9 | +1.5 % |
| nand2_4 | metal2 | 200 | 131.7 | 89.1 | 110.4 | 136.1 | 92.6 | 114.3 | 29.4 | 33.4 | +3.6 % |
| nand2_4 | metal2 | 500 | 180.9 | 126.0 | 153.5 | 189.3 | 131.8 | 160.6 | 72.5 | 79.6 | +4.6 % |
| nand2_4 | metal2 | 1000 | 269.0 | 191.4 | 230.2 | 278.4 | 196.5 | 237.5 | 149.2 | 156.5 | +3.2 % |
| nor3_1 | metal1 | 50 | 311.5 | 85.4 | 198.5 | 339.5 | 90.0 | 214.8 | 60.2 | 76.5 | +8.2 % |
| nor3_1 | metal1 | 200 | 613.1 | 129.7 | 371.4 | 717.9 | 143.6 | 430.8 | 233.1 | 292.5 | +16.0 % |
| nor3_1 | metal1 | 500 | 1210.2 | 216.3 | 713.3 | 1466.1 | 248.4 | 857.2 | 575.0 | 718.9 | +20.2 % |
| nor3_1 | metal1 | 1000 | 2206.6 | 365.4 | 1286.0 | 2708.7 | 422.5 | 1565.6 | 1147.7 | 1427.3 | +21.7 % |
| nor3_1 | metal2 | 50 | 303.4 | 84.1 | 193.7 | 322.8 | 87.3 | 205.0 | 55.4 | 66.7 | +5.8 % |
| nor3_1 | metal2 | 200 | 581.2 | 125.2 | 353.2 | 652.7 | 134.5 | 393.6 | 214.9 | 255.3 | +11.4 % |
| nor3_1 | metal2 | 500 | 1131.0 | 205.0 | 668.0 | 1304.2 | 225.8 | 765.0 | 529.7 | 626.7 | +14.5 % |
| nor3_1 | metal2 | 1000 | 2048.0 | 342.4 | 1195.2 | 2386.0 | 377.5 | 1381.7 | 1056.9 | 1243.5 | +15.6 % |
| a22oi_1 | metal1 | 50 | 269.5 | 110.0 | 189.7 | 287.7 | 116.5 | 202.1 | 45.5 | 57.9 | +6.5 % |
| a22oi_1 | metal1 | 200 | 466.1 | 180.7 | 323.4 | 534.1 | 204.4 | 369.2 | 179.2 | 225.0 | +14.2 % |
| a22oi_1 | metal1 | 500 | 857.6 | 321.9 | 589.7 | 1022.8 | 377.9 | 700.3 | 445.5 | 556.1 | +18.8 % |
| a22oi_1 | metal1 | 1000 | 1513.3 | 562.4 | 1037.8 | 1835.2 | 667.0 | 1251.1 | 893.6 | 1106.9 | +20.6 % |
| a22oi_1 | metal2 | 50 | 264.2 | 108.1 | 186.1 | 276.8 | 112.6 | 194.7 | 41.9 | 50.5 | +4.6 % |
| a22oi_1 | metal2 | 200 | 445.3 | 173.3 | 309.3 | 491.5 | 189.2 | 340.4 | 165.1 | 196.2 | +10.0 % |
| a22oi_1 | metal2 | 500 | 805.7 | 303.3 | 554.5 | 917.1 | 340.4 | 628.7 | 410.3 | 484.5 | +13.4 % |
| a22oi_1 | metal2 | 1000 | 1409.3 | 524.7 | 967.0 | 1624.3 | 592.1 | 1108.2 | 822.8 | 963.9 | +14.6 % |
| o21ai_2 | metal1 | 50 | 198.1 | 91.5 | 144.8 | 207.2 | 94.9 | 151.1 | 24.0 | 30.3 | +4.3 % |
| o21ai_2 | metal1 | 200 | 298.4 | 128.3 | 213.4 | 332.1 | 139.7 | 235.9 | 92.5 | 115.1 | +10.6 % |
| o21ai_2 | metal1 | 500 | 498.0 | 201.2 | 349.6 | 578.5 | 227.1 | 402.8 | 228.8 | 282.0 | +15.2 % |
| o21ai_2 | metal1 | 1000 | 834.6 | 327.8 | 581.2 | 987.4 | 372.8 | 680.1 | 460.4 | 559.3 | +17.0 % |
| o21ai_2 | metal2 | 50 | 195.4 | 90.5 | 142.9 | 201.7 | 92.8 | 147.3 | 22.1 | 26.4 | +3.0 % |
| o21ai_2 | metal2 | 200 | 287.9 | 124.5 | 206.2 | 310.6 | 132.1 | 221.4 | 85.4 | 100.5 | +7.4 % |
| o21ai_2 | metal2 | 500 | 471.8 | 191.7 | 331.7 | 525.3 | 208.3 | 366.8 | 210.9 | 246.0 | +10.6 % |
| o21ai_2 | metal2 | 1000 | 781.8 | 308.4 | 545.1 | 881.5 | 335.1 | 608.3 | 424.3 | 487.5 | +11.6 % |
| mux2i_1 | metal1 | 50 | 266.0 | 113.5 | 189.7 | 284.3 | 120.0 | 202.1 | 46.1 | 58.5 | +6.5 % |
| mux2i_1 | metal1 | 200 | 463.7 | 184.2 | 324.0 | 531.9 | 207.8 | 369.8 | 180.4 | 226.3 | +14.2 % |
| mux2i_1 | metal1 | 500 | 857.1 | 325.3 | 591.2 | 1022.5 | 381.2 | 701.8 | 447.6 | 558.2 | +18.7 % |
| mux2i_1 | metal1 | 1000 | 1515.8 | 565.2 | 1040.5 | 1837.5 | 670.0 | 1253.8 | 896.9 | 1110.2 | +20.5 % |
| mux2i_1 | metal2 | 50 | 260.6 | 111.6 | 186.1 | 273.3 | 116.1 | 194.7 | 42.5 | 51.1 | +4.6 % |
| mux2i_1 | metal2 | 200 | 442.8 | 176.8 | 309.8 | 489.1 | 192.7 | 340.9 | 166.2 | 197.3 | +10.0 % |
| mux2i_1 | metal2 | 500 | 805.0 | 306.8 | 555.9 | 916.4 | 343.8 | 630.1 | 412.3 | 486.5 | +13.3 % |
| mux2i_1 | metal2 | 1000 | 1411.5 | 527.7 | 969.6 | 1626.0 | 595.2 | 1110.6 | 826.0 | 967.0 | +14.5 % |

The wide wire is slower than the close one on 48 of the 48 rows.

## Figure

![transistor-run delay against wire length](wires.png)

The average delay of the transistor runs under the middle slew (0.122474 ns) against wire length, one panel a metal, one line a cell and width (solid close, dashed wide); length 0 is the run with no wire. Written with the report (build/data/wires.csv of 2026-12-20 22:45 UTC, commit 75a51ff).
