# Wire delays

Made from the wires stage (`python -m calef wires`): build/data/wires.csv of 2026-12-20 18:52 UTC, build/data/wire_rc.csv of 2026-12-20 18:51 UTC and build/data/idsat.csv of 2026-12-20 18:51 UTC, with the slews of build/kit/tt.json, sources at commit b4f13ba; corner tt (1.8 V, 25 C). Cells: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1.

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

The receiver's input capacitance at the far end is 4.70 fF on the fall and 4.70 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 5.0 | 5.0 | 7.1 | 16.8 | 40.6 | 11.0 | 11.0 | 15.8 | 33.9 | 82.2 |
| metal1 | 0.14 | 50 | 9.7 | 9.7 | 13.8 | 24.0 | 55.7 | 21.1 | 21.1 | 30.3 | 50.7 | 101.5 |
| metal1 | 0.14 | 200 | 24.7 | 24.7 | 34.8 | 45.5 | 86.8 | 52.4 | 52.4 | 74.7 | 99.7 | 150.2 |
| metal1 | 0.14 | 500 | 58.8 | 58.8 | 80.7 | 90.3 | 133.0 | 119.0 | 119.0 | 167.6 | 198.5 | 249.5 |
| metal1 | 0.14 | 1000 | 127.5 | 127.5 | 169.3 | 171.1 | 213.8 | 242.0 | 242.0 | 334.4 | 369.6 | 421.1 |
| metal1 | 1 | 50 | 10.7 | 10.7 | 15.4 | 25.8 | 59.0 | 23.7 | 23.7 | 34.1 | 55.2 | 105.9 |
| metal1 | 1 | 200 | 27.9 | 27.9 | 40.1 | 52.0 | 94.3 | 61.3 | 61.3 | 88.4 | 115.7 | 166.1 |
| metal1 | 1 | 500 | 62.9 | 62.9 | 90.1 | 104.2 | 147.0 | 137.4 | 137.4 | 197.5 | 235.2 | 286.3 |
| metal1 | 1 | 1000 | 123.4 | 123.4 | 175.5 | 192.2 | 235.1 | 266.3 | 266.3 | 381.6 | 434.8 | 486.7 |
| metal2 | 0.14 | 50 | 9.3 | 9.3 | 13.3 | 23.4 | 54.6 | 20.3 | 20.3 | 29.2 | 49.4 | 100.2 |
| metal2 | 0.14 | 200 | 23.1 | 23.1 | 32.6 | 43.3 | 84.0 | 49.1 | 49.1 | 70.1 | 94.6 | 145.1 |
| metal2 | 0.14 | 500 | 54.6 | 54.6 | 75.0 | 84.5 | 127.2 | 110.5 | 110.5 | 155.6 | 185.6 | 236.6 |
| metal2 | 0.14 | 1000 | 118.0 | 118.0 | 156.6 | 159.0 | 201.6 | 223.8 | 223.8 | 309.2 | 343.2 | 394.6 |
| metal2 | 1 | 50 | 10.0 | 10.0 | 14.4 | 24.7 | 57.0 | 22.0 | 22.0 | 31.8 | 52.5 | 103.2 |
| metal2 | 1 | 200 | 24.9 | 24.9 | 35.8 | 47.5 | 89.2 | 54.8 | 54.8 | 78.9 | 105.3 | 155.7 |
| metal2 | 1 | 500 | 55.4 | 55.4 | 79.3 | 92.9 | 135.7 | 121.0 | 121.0 | 174.0 | 209.4 | 260.4 |
| metal2 | 1 | 1000 | 108.1 | 108.1 | 153.7 | 169.5 | 212.4 | 233.2 | 233.2 | 334.2 | 383.2 | 434.9 |

### nand2_4 B

The receiver's input capacitance at the far end is 9.34 fF on the fall and 9.49 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 8.3 | 8.3 | 11.9 | 33.4 | 61.7 | 11.1 | 11.1 | 16.0 | 49.5 | 100.2 |
| metal1 | 0.14 | 50 | 12.4 | 12.4 | 17.7 | 39.5 | 69.7 | 16.4 | 16.4 | 23.5 | 57.7 | 108.7 |
| metal1 | 0.14 | 200 | 25.8 | 25.8 | 36.1 | 57.8 | 91.2 | 33.3 | 33.3 | 47.0 | 83.5 | 134.4 |
| metal1 | 0.14 | 500 | 56.6 | 56.6 | 76.9 | 96.5 | 130.9 | 71.3 | 71.3 | 98.1 | 136.6 | 187.6 |
| metal1 | 0.14 | 1000 | 119.9 | 119.9 | 156.8 | 167.1 | 201.7 | 146.6 | 146.6 | 195.3 | 231.9 | 283.1 |
| metal1 | 1 | 50 | 13.1 | 13.1 | 18.9 | 40.9 | 71.6 | 17.5 | 17.5 | 25.2 | 59.8 | 110.7 |
| metal1 | 1 | 200 | 27.7 | 27.7 | 39.8 | 62.8 | 96.7 | 36.5 | 36.5 | 52.5 | 90.5 | 141.4 |
| metal1 | 1 | 500 | 57.5 | 57.5 | 82.2 | 106.6 | 141.3 | 75.3 | 75.3 | 107.8 | 151.2 | 202.4 |
| metal1 | 1 | 1000 | 109.3 | 109.3 | 154.9 | 180.4 | 215.6 | 142.1 | 142.1 | 202.2 | 253.0 | 304.6 |
| metal2 | 0.14 | 50 | 12.1 | 12.1 | 17.3 | 39.0 | 69.1 | 16.0 | 16.0 | 22.9 | 57.0 | 108.1 |
| metal2 | 0.14 | 200 | 24.5 | 24.5 | 34.2 | 56.0 | 89.1 | 31.7 | 31.7 | 44.6 | 80.9 | 131.7 |
| metal2 | 0.14 | 500 | 53.0 | 53.0 | 71.9 | 91.6 | 126.0 | 66.7 | 66.7 | 91.8 | 129.9 | 180.9 |
| metal2 | 0.14 | 1000 | 111.4 | 111.4 | 145.7 | 156.8 | 191.4 | 136.2 | 136.2 | 181.4 | 217.8 | 269.0 |
| metal2 | 1 | 50 | 12.5 | 12.5 | 18.0 | 39.9 | 70.4 | 16.6 | 16.6 | 24.0 | 58.4 | 109.4 |
| metal2 | 1 | 200 | 25.2 | 25.2 | 36.2 | 59.0 | 92.6 | 33.2 | 33.2 | 47.8 | 85.3 | 136.1 |
| metal2 | 1 | 500 | 51.2 | 51.2 | 73.1 | 97.2 | 131.8 | 67.0 | 67.0 | 96.0 | 138.2 | 189.3 |
| metal2 | 1 | 1000 | 96.3 | 96.3 | 136.5 | 161.5 | 196.5 | 125.2 | 125.2 | 178.2 | 226.9 | 278.4 |

### nor3_1 A

The receiver's input capacitance at the far end is 2.60 fF on the fall and 2.58 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 5.5 | 5.5 | 7.9 | 27.2 | 65.7 | 39.7 | 39.7 | 57.3 | 172.0 | 210.9 |
| metal1 | 0.14 | 50 | 14.6 | 14.6 | 21.0 | 42.9 | 85.5 | 105.2 | 105.2 | 151.7 | 273.1 | 311.5 |
| metal1 | 0.14 | 200 | 42.8 | 42.8 | 61.0 | 86.8 | 129.7 | 302.1 | 302.1 | 435.2 | 572.4 | 613.1 |
| metal1 | 0.14 | 500 | 103.2 | 103.2 | 145.2 | 173.6 | 216.3 | 699.9 | 699.9 | 1006.1 | 1166.6 | 1210.2 |
| metal1 | 0.14 | 1000 | 215.9 | 215.9 | 297.4 | 323.2 | 365.4 | 1375.0 | 1375.0 | 1969.6 | 2161.9 | 2206.6 |
| metal1 | 1 | 50 | 16.9 | 16.9 | 24.4 | 47.0 | 90.0 | 123.2 | 123.2 | 177.7 | 301.1 | 339.6 |
| metal1 | 1 | 200 | 51.0 | 51.0 | 73.4 | 100.8 | 143.6 | 370.1 | 370.1 | 533.8 | 676.9 | 718.0 |
| metal1 | 1 | 500 | 119.7 | 119.7 | 172.1 | 205.8 | 248.4 | 864.5 | 864.5 | 1246.5 | 1422.4 | 1466.1 |
| metal1 | 1 | 1000 | 236.5 | 236.4 | 338.7 | 380.4 | 422.5 | 1690.6 | 1690.6 | 2436.6 | 2663.5 | 2708.7 |
| metal2 | 0.14 | 50 | 13.9 | 13.9 | 19.9 | 41.7 | 84.1 | 100.0 | 100.0 | 144.2 | 265.0 | 303.4 |
| metal2 | 0.14 | 200 | 39.8 | 39.8 | 56.8 | 82.3 | 125.2 | 281.2 | 281.2 | 405.0 | 540.7 | 581.2 |
| metal2 | 0.14 | 500 | 95.5 | 95.5 | 134.3 | 162.3 | 205.0 | 647.2 | 647.2 | 930.2 | 1087.4 | 1131.0 |
| metal2 | 0.14 | 1000 | 199.2 | 199.2 | 274.4 | 300.1 | 342.4 | 1268.3 | 1268.3 | 1816.8 | 2003.5 | 2048.0 |
| metal2 | 1 | 50 | 15.5 | 15.5 | 22.3 | 44.5 | 87.3 | 112.4 | 112.4 | 162.2 | 284.5 | 322.8 |
| metal2 | 1 | 200 | 45.1 | 45.1 | 64.9 | 91.7 | 134.5 | 327.2 | 327.2 | 471.9 | 611.9 | 652.7 |
| metal2 | 1 | 500 | 104.9 | 104.9 | 150.8 | 183.2 | 225.8 | 757.4 | 757.4 | 1092.1 | 1260.8 | 1304.2 |
| metal2 | 1 | 1000 | 206.5 | 206.5 | 295.7 | 335.3 | 377.5 | 1476.1 | 1476.1 | 2127.4 | 2340.9 | 2386.0 |

### a22oi_1 A2

The receiver's input capacitance at the far end is 2.43 fF on the fall and 2.45 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 8.6 | 8.6 | 12.4 | 51.9 | 84.8 | 24.3 | 24.3 | 35.0 | 157.7 | 203.7 |
| metal1 | 0.14 | 50 | 23.8 | 23.8 | 34.3 | 76.1 | 110.0 | 66.6 | 66.6 | 96.0 | 223.3 | 269.5 |
| metal1 | 0.14 | 200 | 70.3 | 70.3 | 100.7 | 146.4 | 180.7 | 194.0 | 194.1 | 279.3 | 418.8 | 466.1 |
| metal1 | 0.14 | 500 | 167.2 | 167.2 | 237.5 | 287.1 | 321.9 | 453.0 | 453.0 | 649.9 | 808.9 | 857.6 |
| metal1 | 0.14 | 1000 | 340.8 | 340.8 | 477.6 | 527.6 | 562.4 | 896.7 | 896.7 | 1279.6 | 1464.4 | 1513.3 |
| metal1 | 1 | 50 | 27.9 | 27.9 | 40.2 | 82.5 | 116.5 | 78.1 | 78.1 | 112.7 | 241.4 | 287.7 |
| metal1 | 1 | 200 | 85.0 | 85.0 | 122.5 | 170.0 | 204.4 | 237.4 | 237.4 | 342.4 | 486.5 | 534.1 |
| metal1 | 1 | 500 | 199.8 | 199.8 | 287.6 | 343.1 | 377.9 | 556.7 | 556.7 | 802.5 | 973.2 | 1022.8 |
| metal1 | 1 | 1000 | 393.4 | 393.4 | 565.1 | 632.2 | 667.0 | 1091.0 | 1091.0 | 1571.5 | 1785.8 | 1835.2 |
| metal2 | 0.14 | 50 | 22.6 | 22.6 | 32.6 | 74.2 | 108.1 | 63.2 | 63.2 | 91.1 | 218.0 | 264.2 |
| metal2 | 0.14 | 200 | 65.4 | 65.4 | 93.7 | 139.0 | 173.3 | 180.5 | 180.5 | 259.8 | 398.1 | 445.3 |
| metal2 | 0.14 | 500 | 154.6 | 154.6 | 219.6 | 268.6 | 303.3 | 418.8 | 418.8 | 600.8 | 757.3 | 805.7 |
| metal2 | 0.14 | 1000 | 314.4 | 314.4 | 440.5 | 490.0 | 524.7 | 827.1 | 827.1 | 1180.2 | 1360.3 | 1409.3 |
| metal2 | 1 | 50 | 25.4 | 25.4 | 36.6 | 78.7 | 112.6 | 71.2 | 71.2 | 102.7 | 230.6 | 276.8 |
| metal2 | 1 | 200 | 75.1 | 75.1 | 108.2 | 154.9 | 189.2 | 209.8 | 209.8 | 302.5 | 444.1 | 491.5 |
| metal2 | 1 | 500 | 175.0 | 175.0 | 251.9 | 305.5 | 340.4 | 487.6 | 487.6 | 702.9 | 868.1 | 917.1 |
| metal2 | 1 | 1000 | 343.4 | 343.4 | 493.3 | 557.2 | 592.1 | 952.4 | 952.4 | 1371.9 | 1575.0 | 1624.3 |

### o21ai_2 A1

The receiver's input capacitance at the far end is 5.12 fF on the fall and 5.17 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 9.1 | 9.1 | 13.1 | 44.6 | 77.8 | 25.6 | 25.6 | 37.0 | 120.9 | 163.9 |
| metal1 | 0.14 | 50 | 16.9 | 16.9 | 24.2 | 56.9 | 91.5 | 46.9 | 46.9 | 67.6 | 154.0 | 198.1 |
| metal1 | 0.14 | 200 | 41.0 | 41.0 | 58.4 | 92.9 | 128.3 | 111.6 | 111.7 | 160.2 | 253.6 | 298.4 |
| metal1 | 0.14 | 500 | 93.5 | 93.5 | 130.8 | 165.5 | 201.2 | 245.1 | 245.1 | 349.5 | 452.1 | 498.0 |
| metal1 | 0.14 | 1000 | 192.9 | 192.9 | 263.5 | 291.8 | 327.8 | 479.7 | 479.7 | 677.1 | 787.9 | 834.6 |
| metal1 | 1 | 50 | 18.7 | 18.7 | 27.0 | 60.1 | 94.9 | 52.6 | 52.6 | 75.8 | 163.1 | 207.2 |
| metal1 | 1 | 200 | 47.4 | 47.4 | 68.3 | 104.2 | 139.7 | 132.4 | 132.4 | 190.8 | 287.1 | 332.1 |
| metal1 | 1 | 500 | 105.5 | 105.5 | 151.6 | 191.2 | 227.1 | 292.7 | 292.7 | 421.6 | 532.1 | 578.5 |
| metal1 | 1 | 1000 | 204.5 | 204.5 | 292.5 | 336.6 | 372.8 | 562.0 | 562.0 | 808.3 | 939.6 | 987.4 |
| metal2 | 0.14 | 50 | 16.2 | 16.2 | 23.3 | 56.0 | 90.5 | 45.3 | 45.3 | 65.2 | 151.3 | 195.4 |
| metal2 | 0.14 | 200 | 38.5 | 38.5 | 54.8 | 89.1 | 124.5 | 104.8 | 104.8 | 150.4 | 243.1 | 287.9 |
| metal2 | 0.14 | 500 | 86.9 | 86.9 | 121.5 | 156.1 | 191.7 | 227.7 | 227.7 | 324.7 | 426.0 | 471.8 |
| metal2 | 0.14 | 1000 | 178.5 | 178.5 | 243.7 | 272.5 | 308.4 | 443.6 | 443.6 | 626.2 | 735.4 | 781.8 |
| metal2 | 1 | 50 | 17.5 | 17.5 | 25.2 | 58.1 | 92.8 | 49.1 | 49.1 | 70.8 | 157.6 | 201.7 |
| metal2 | 1 | 200 | 42.5 | 42.5 | 61.1 | 96.6 | 132.1 | 118.5 | 118.5 | 170.9 | 265.7 | 310.6 |
| metal2 | 1 | 500 | 93.0 | 93.0 | 133.6 | 172.5 | 208.3 | 258.0 | 258.0 | 371.6 | 479.2 | 525.3 |
| metal2 | 1 | 1000 | 179.2 | 179.2 | 256.2 | 299.0 | 335.1 | 492.4 | 492.4 | 708.1 | 834.2 | 881.5 |

### mux2i_1 S

The receiver's input capacitance at the far end is 4.93 fF on the fall and 4.95 fF on the rise. The first slew is 0.01 ns and the middle slew 0.122474 ns.

| metal | width (um) | length (um) | tPHL solver R_eq (ps) | tPHL ngspice R_eq (ps) | tPHL solver R_eq/ln 2 (ps) | tPHL transistor first slew (ps) | tPHL transistor middle slew (ps) | tPLH solver R_eq (ps) | tPLH ngspice R_eq (ps) | tPLH solver R_eq/ln 2 (ps) | tPLH transistor first slew (ps) | tPLH transistor middle slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| no wire | 0 | 0 | 17.5 | 17.5 | 25.2 | 54.9 | 88.8 | 49.1 | 49.1 | 70.9 | 151.8 | 198.5 |
| metal1 | 0.14 | 50 | 32.8 | 32.8 | 47.2 | 79.0 | 113.5 | 91.5 | 91.5 | 131.9 | 219.2 | 266.0 |
| metal1 | 0.14 | 200 | 79.5 | 79.5 | 113.8 | 149.5 | 184.2 | 219.2 | 219.2 | 315.4 | 415.9 | 463.7 |
| metal1 | 0.14 | 500 | 176.9 | 176.9 | 251.2 | 290.2 | 325.3 | 478.7 | 478.7 | 686.6 | 808.1 | 857.1 |
| metal1 | 0.14 | 1000 | 351.4 | 351.4 | 492.1 | 530.1 | 565.2 | 923.3 | 923.3 | 1317.2 | 1466.9 | 1515.8 |
| metal1 | 1 | 50 | 36.7 | 36.7 | 53.0 | 85.5 | 120.0 | 103.0 | 103.0 | 148.5 | 237.4 | 284.3 |
| metal1 | 1 | 200 | 93.9 | 93.9 | 135.3 | 173.0 | 207.8 | 262.3 | 262.3 | 378.3 | 483.8 | 531.9 |
| metal1 | 1 | 500 | 208.8 | 208.8 | 300.5 | 346.0 | 381.2 | 581.7 | 581.7 | 838.5 | 972.6 | 1022.5 |
| metal1 | 1 | 1000 | 402.5 | 402.5 | 578.1 | 635.0 | 670.0 | 1116.1 | 1116.1 | 1607.6 | 1788.0 | 1837.5 |
| metal2 | 0.14 | 50 | 31.6 | 31.6 | 45.4 | 77.2 | 111.6 | 88.1 | 88.1 | 127.0 | 213.9 | 260.6 |
| metal2 | 0.14 | 200 | 74.6 | 74.6 | 106.8 | 142.1 | 176.8 | 205.7 | 205.7 | 295.9 | 395.0 | 442.8 |
| metal2 | 0.14 | 500 | 164.3 | 164.3 | 233.2 | 271.7 | 306.8 | 444.5 | 444.5 | 637.4 | 756.3 | 805.0 |
| metal2 | 0.14 | 1000 | 325.0 | 325.0 | 455.1 | 492.6 | 527.7 | 853.6 | 853.6 | 1217.8 | 1362.5 | 1411.5 |
| metal2 | 1 | 50 | 34.3 | 34.3 | 49.4 | 81.6 | 116.1 | 96.0 | 96.0 | 138.5 | 226.5 | 273.3 |
| metal2 | 1 | 200 | 84.0 | 84.0 | 121.0 | 157.9 | 192.7 | 234.6 | 234.6 | 338.4 | 441.2 | 489.1 |
| metal2 | 1 | 500 | 184.0 | 184.0 | 264.8 | 308.7 | 343.8 | 512.5 | 512.5 | 738.8 | 867.1 | 916.4 |
| metal2 | 1 | 1000 | 352.5 | 352.5 | 506.3 | 560.0 | 595.2 | 977.5 | 977.5 | 1407.9 | 1576.6 | 1626.0 |

## Gates

A gate passes when its worst figure is at most its bound, the specification's limit. A gate whose worst figure is past its bound is missed.

| gate | figure | worst | bound | worst network | result |
|---|---|---|---|---|---|
| solver | abs(solver - ngspice) / max(3 % of ngspice, 1 ps), every linear network | 0.000179 | 1 | nand2_4 fall, source r_eq, metal2 0.14 um x 1000 um | pass |
| elmore | abs(Elmore - ngspice) in % of ngspice, bare wires | 0.34 % | 5.00 % | bare wire, metal1 1 um x 50 um | pass |
| driver | abs(R_eq/ln 2 solver - transistor) in % of the transistor run under the first slew, heaviest network of each cell and edge | 20.08 % | 25.00 % | nand2_4 rise, source r_eq_ln2, metal1 1 um x 1000 um: 202.2 ps against 253 ps (-20.1 %) | pass |

Every gate passes.

## Driver check

The driver figure of each cell and edge is the R_eq/ln 2 solver delay set against the transistor run under the first slew (0.01 ns), in % of the run, on its heaviest network, the wire of most capacitance, which must hold at least 80 fF. Its error is held to the driver gate's bound of 25 %. The last column is the cell's own delay under the same slew, its transistor run with no wire.

| cell | edge | heaviest wire | wire C (fF) | R_eq/ln 2 solver (ps) | transistor, first slew (ps) | error | result | no wire, transistor, first slew (ps) |
|---|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 1 um x 1000 um | 107.00 | 175.5 | 192.2 | -8.7 % | pass | 16.8 |
| inv_2 | rise | metal1 1 um x 1000 um | 107.00 | 381.6 | 434.8 | -12.2 % | pass | 33.9 |
| nand2_4 | fall | metal1 1 um x 1000 um | 107.00 | 154.9 | 180.4 | -14.1 % | pass | 33.4 |
| nand2_4 | rise | metal1 1 um x 1000 um | 107.00 | 202.2 | 253.0 | -20.1 % | pass | 49.5 |
| nor3_1 | fall | metal1 1 um x 1000 um | 107.00 | 338.7 | 380.4 | -11.0 % | pass | 27.2 |
| nor3_1 | rise | metal1 1 um x 1000 um | 107.00 | 2436.6 | 2663.5 | -8.5 % | pass | 172.0 |
| a22oi_1 | fall | metal1 1 um x 1000 um | 107.00 | 565.1 | 632.2 | -10.6 % | pass | 51.9 |
| a22oi_1 | rise | metal1 1 um x 1000 um | 107.00 | 1571.5 | 1785.8 | -12.0 % | pass | 157.7 |
| o21ai_2 | fall | metal1 1 um x 1000 um | 107.00 | 292.5 | 336.6 | -13.1 % | pass | 44.6 |
| o21ai_2 | rise | metal1 1 um x 1000 um | 107.00 | 808.3 | 939.6 | -14.0 % | pass | 120.9 |
| mux2i_1 | fall | metal1 1 um x 1000 um | 107.00 | 578.1 | 635.0 | -9.0 % | pass | 54.9 |
| mux2i_1 | rise | metal1 1 um x 1000 um | 107.00 | 1607.6 | 1788.0 | -10.1 % | pass | 151.8 |

0 of the 12 cells and edges miss the bound.

## Driver finding

The solver with the R_eq source is set against the transistor run of the same cell, edge and wire under the middle slew (0.122474 ns), in % of the run, with the R_eq/ln 2 source and the second model beside it. The R_eq error runs from -85.2 % to -37.6 %, the R_eq/ln 2 error runs from -78.8 % to -10.0 %, and the second model's error runs from -22.3 % to +2.4 %. The R_eq error is a finding and not a gate.

A linear source carries none of the driver's own delay under its input edge, because it steps at once while the cell's output moves only after its input ramp has turned the devices on. That delay is the transistor run with no wire, given in each cell's delay table, and it weighs most on short wires.

The second model adds it back. Its delay is the transistor run with no wire of the same cell, edge and slew, plus the wire's part of the R_eq/ln 2 solver delay, which is that network's delay less the delay of the same source into the receiver alone. Its error is in % of the transistor run of the wire under the same slew. It is given under both slews and is not a gate.

### Middle slew

| cell | edge | metal | width (um) | 50 um, R_eq | 50 um, R_eq/ln 2 | 50 um, second model | 200 um, R_eq | 200 um, R_eq/ln 2 | 200 um, second model | 500 um, R_eq | 500 um, R_eq/ln 2 | 500 um, second model | 1000 um, R_eq | 1000 um, R_eq/ln 2 | 1000 um, second model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 | 0.14 | -82.7 % | -75.2 % | -15.0 % | -71.6 % | -59.9 % | -21.3 % | -55.8 % | -39.3 % | -14.1 % | -40.3 % | -20.8 % | -5.1 % |
| inv_2 | fall | metal1 | 1 | -81.9 % | -73.9 % | -17.1 % | -70.5 % | -57.5 % | -22.0 % | -57.2 % | -38.7 % | -15.9 % | -47.5 % | -25.3 % | -11.1 % |
| inv_2 | fall | metal2 | 0.14 | -83.0 % | -75.6 % | -14.3 % | -72.5 % | -61.2 % | -21.3 % | -57.1 % | -41.1 % | -14.7 % | -41.5 % | -22.3 % | -5.7 % |
| inv_2 | fall | metal2 | 1 | -82.5 % | -74.8 % | -16.0 % | -72.1 % | -59.9 % | -22.3 % | -59.2 % | -41.5 % | -16.9 % | -49.1 % | -27.6 % | -11.9 % |
| inv_2 | rise | metal1 | 0.14 | -79.2 % | -70.1 % | -4.7 % | -65.1 % | -50.3 % | -6.1 % | -52.3 % | -32.8 % | -6.2 % | -42.5 % | -20.6 % | -4.8 % |
| inv_2 | rise | metal1 | 1 | -77.7 % | -67.8 % | -5.1 % | -63.1 % | -46.8 % | -6.9 % | -52.0 % | -31.0 % | -7.8 % | -45.3 % | -21.6 % | -7.9 % |
| inv_2 | rise | metal2 | 0.14 | -79.7 % | -70.9 % | -4.6 % | -66.1 % | -51.7 % | -6.0 % | -53.3 % | -34.2 % | -6.2 % | -43.3 % | -21.6 % | -4.8 % |
| inv_2 | rise | metal2 | 1 | -78.7 % | -69.2 % | -5.0 % | -64.8 % | -49.3 % | -6.7 % | -53.5 % | -33.2 % | -7.7 % | -46.4 % | -23.2 % | -7.9 % |
| nand2_4 | fall | metal1 | 0.14 | -82.2 % | -74.5 % | -3.2 % | -71.7 % | -60.4 % | -5.8 % | -56.8 % | -41.3 % | -3.3 % | -40.6 % | -22.3 % | +2.4 % |
| nand2_4 | fall | metal1 | 1 | -81.6 % | -73.6 % | -4.0 % | -71.4 % | -58.9 % | -7.4 % | -59.3 % | -41.9 % | -6.7 % | -49.3 % | -28.1 % | -5.0 % |
| nand2_4 | fall | metal2 | 0.14 | -82.5 % | -75.0 % | -3.0 % | -72.5 % | -61.6 % | -5.7 % | -58.0 % | -42.9 % | -3.4 % | -41.8 % | -23.8 % | +2.2 % |
| nand2_4 | fall | metal2 | 1 | -82.2 % | -74.4 % | -3.7 % | -72.8 % | -60.9 % | -7.2 % | -61.2 % | -44.5 % | -6.8 % | -51.0 % | -30.6 % | -5.2 % |
| nand2_4 | rise | metal1 | 0.14 | -84.9 % | -78.4 % | -0.9 % | -75.2 % | -65.0 % | -2.3 % | -62.0 % | -47.7 % | -2.8 % | -48.2 % | -31.0 % | -1.3 % |
| nand2_4 | rise | metal1 | 1 | -84.2 % | -77.3 % | -1.2 % | -74.2 % | -62.9 % | -3.3 % | -62.8 % | -46.7 % | -5.1 % | -53.4 % | -33.6 % | -6.0 % |
| nand2_4 | rise | metal2 | 0.14 | -85.2 % | -78.8 % | -0.8 % | -76.0 % | -66.1 % | -2.2 % | -63.1 % | -49.3 % | -2.7 % | -49.4 % | -32.6 % | -1.2 % |
| nand2_4 | rise | metal2 | 1 | -84.8 % | -78.1 % | -1.1 % | -75.6 % | -64.9 % | -3.0 % | -64.6 % | -49.3 % | -4.8 % | -55.0 % | -36.0 % | -5.7 % |
| nor3_1 | fall | metal1 | 0.14 | -82.9 % | -75.4 % | -7.8 % | -67.0 % | -52.9 % | -8.4 % | -52.3 % | -32.9 % | -6.1 % | -40.9 % | -18.6 % | -2.8 % |
| nor3_1 | fall | metal1 | 1 | -81.2 % | -72.8 % | -8.6 % | -64.5 % | -48.9 % | -8.6 % | -51.8 % | -30.7 % | -7.4 % | -44.0 % | -19.8 % | -6.2 % |
| nor3_1 | fall | metal2 | 0.14 | -83.5 % | -76.3 % | -7.5 % | -68.2 % | -54.6 % | -8.4 % | -53.4 % | -34.5 % | -6.3 % | -41.8 % | -19.9 % | -3.0 % |
| nor3_1 | fall | metal2 | 1 | -82.3 % | -74.4 % | -8.2 % | -66.5 % | -51.7 % | -8.7 % | -53.5 % | -33.2 % | -7.6 % | -45.3 % | -21.7 % | -6.4 % |
| nor3_1 | rise | metal1 | 0.14 | -66.2 % | -51.3 % | -2.0 % | -50.7 % | -29.0 % | -4.0 % | -42.2 % | -16.9 % | -4.2 % | -37.7 % | -10.7 % | -3.8 % |
| nor3_1 | rise | metal1 | 1 | -63.7 % | -47.7 % | -2.4 % | -48.5 % | -25.7 % | -4.3 % | -41.0 % | -15.0 % | -4.5 % | -37.6 % | -10.0 % | -4.4 % |
| nor3_1 | rise | metal2 | 0.14 | -67.0 % | -52.5 % | -1.9 % | -51.6 % | -30.3 % | -3.9 % | -42.8 % | -17.8 % | -4.2 % | -38.1 % | -11.3 % | -3.8 % |
| nor3_1 | rise | metal2 | 1 | -65.2 % | -49.8 % | -2.2 % | -49.9 % | -27.7 % | -4.2 % | -41.9 % | -16.3 % | -4.5 % | -38.1 % | -10.8 % | -4.4 % |
| a22oi_1 | fall | metal1 | 0.14 | -78.3 % | -68.8 % | -3.1 % | -61.1 % | -44.3 % | -4.3 % | -48.1 % | -26.2 % | -3.7 % | -39.4 % | -15.1 % | -2.2 % |
| a22oi_1 | fall | metal1 | 1 | -76.1 % | -65.5 % | -3.4 % | -58.4 % | -40.1 % | -4.7 % | -47.1 % | -23.9 % | -4.7 % | -41.0 % | -15.3 % | -4.4 % |
| a22oi_1 | fall | metal2 | 0.14 | -79.1 % | -69.9 % | -3.0 % | -62.3 % | -45.9 % | -4.2 % | -49.0 % | -27.6 % | -3.8 % | -40.1 % | -16.0 % | -2.3 % |
| a22oi_1 | fall | metal2 | 1 | -77.4 % | -67.5 % | -3.2 % | -60.3 % | -42.8 % | -4.6 % | -48.6 % | -26.0 % | -4.7 % | -42.0 % | -16.7 % | -4.5 % |
| a22oi_1 | rise | metal1 | 0.14 | -75.3 % | -64.4 % | -1.8 % | -58.4 % | -40.1 % | -3.9 % | -47.2 % | -24.2 % | -4.6 % | -40.7 % | -15.4 % | -4.3 % |
| a22oi_1 | rise | metal1 | 1 | -72.8 % | -60.8 % | -2.2 % | -55.5 % | -35.9 % | -4.3 % | -45.6 % | -21.5 % | -5.0 % | -40.6 % | -14.4 % | -5.2 % |
| a22oi_1 | rise | metal2 | 0.14 | -76.1 % | -65.5 % | -1.7 % | -59.5 % | -41.7 % | -3.8 % | -48.0 % | -25.4 % | -4.5 % | -41.3 % | -16.3 % | -4.3 % |
| a22oi_1 | rise | metal2 | 1 | -74.3 % | -62.9 % | -2.0 % | -57.3 % | -38.5 % | -4.1 % | -46.8 % | -23.4 % | -5.0 % | -41.4 % | -15.5 % | -5.2 % |
| o21ai_2 | fall | metal1 | 0.14 | -81.6 % | -73.5 % | -2.9 % | -68.0 % | -54.5 % | -4.1 % | -53.5 % | -35.0 % | -2.9 % | -41.1 % | -19.6 % | +0.1 % |
| o21ai_2 | fall | metal1 | 1 | -80.3 % | -71.5 % | -3.4 % | -66.1 % | -51.1 % | -4.8 % | -53.5 % | -33.3 % | -4.8 % | -45.1 % | -21.5 % | -4.2 % |
| o21ai_2 | fall | metal2 | 0.14 | -82.0 % | -74.2 % | -2.7 % | -69.1 % | -56.0 % | -4.1 % | -54.7 % | -36.6 % | -2.9 % | -42.1 % | -21.0 % | +0.0 % |
| o21ai_2 | fall | metal2 | 1 | -81.2 % | -72.8 % | -3.2 % | -67.9 % | -53.7 % | -4.8 % | -55.3 % | -35.8 % | -4.8 % | -46.5 % | -23.5 % | -4.3 % |
| o21ai_2 | rise | metal1 | 0.14 | -76.3 % | -65.9 % | -1.8 % | -62.6 % | -46.3 % | -3.8 % | -50.8 % | -29.8 % | -4.3 % | -42.5 % | -18.9 % | -3.7 % |
| o21ai_2 | rise | metal1 | 1 | -74.6 % | -63.4 % | -2.2 % | -60.1 % | -42.5 % | -4.3 % | -49.4 % | -27.1 % | -5.2 % | -43.1 % | -18.1 % | -5.3 % |
| o21ai_2 | rise | metal2 | 0.14 | -76.8 % | -66.6 % | -1.7 % | -63.6 % | -47.7 % | -3.7 % | -51.7 % | -31.2 % | -4.3 % | -43.3 % | -19.9 % | -3.7 % |
| o21ai_2 | rise | metal2 | 1 | -75.7 % | -64.9 % | -2.0 % | -61.8 % | -45.0 % | -4.1 % | -50.9 % | -29.3 % | -5.1 % | -44.1 % | -19.7 % | -5.3 % |
| mux2i_1 | fall | metal1 | 0.14 | -71.1 % | -58.5 % | -2.5 % | -56.9 % | -38.2 % | -3.7 % | -45.6 % | -22.8 % | -3.3 % | -37.8 % | -12.9 % | -1.7 % |
| mux2i_1 | fall | metal1 | 1 | -69.4 % | -55.8 % | -2.9 % | -54.8 % | -34.9 % | -4.3 % | -45.2 % | -21.2 % | -4.5 % | -39.9 % | -13.7 % | -4.2 % |
| mux2i_1 | fall | metal2 | 0.14 | -71.7 % | -59.3 % | -2.4 % | -57.8 % | -39.6 % | -3.7 % | -46.4 % | -24.0 % | -3.3 % | -38.4 % | -13.8 % | -1.7 % |
| mux2i_1 | fall | metal2 | 1 | -70.5 % | -57.4 % | -2.7 % | -56.4 % | -37.2 % | -4.2 % | -46.5 % | -23.0 % | -4.5 % | -40.8 % | -14.9 % | -4.3 % |
| mux2i_1 | rise | metal1 | 0.14 | -65.6 % | -50.4 % | -2.4 % | -52.7 % | -32.0 % | -4.5 % | -44.1 % | -19.9 % | -5.0 % | -39.1 % | -13.1 % | -4.7 % |
| mux2i_1 | rise | metal1 | 1 | -63.8 % | -47.7 % | -2.9 % | -50.7 % | -28.9 % | -4.9 % | -43.1 % | -18.0 % | -5.5 % | -39.3 % | -12.5 % | -5.6 % |
| mux2i_1 | rise | metal2 | 0.14 | -66.2 % | -51.3 % | -2.3 % | -53.6 % | -33.2 % | -4.4 % | -44.8 % | -20.8 % | -5.0 % | -39.5 % | -13.7 % | -4.7 % |
| mux2i_1 | rise | metal2 | 1 | -64.9 % | -49.3 % | -2.6 % | -52.0 % | -30.8 % | -4.7 % | -44.1 % | -19.4 % | -5.5 % | -39.9 % | -13.4 % | -5.6 % |

### First slew

The second model is set against the transistor run of the same cell, edge and wire under the first slew (0.01 ns), in % of the run. Its error runs from -8.3 % to +6.7 %.

| cell | edge | metal | width (um) | 50 um | 200 um | 500 um | 1000 um |
|---|---|---|---|---|---|---|---|
| inv_2 | fall | metal1 | 0.14 | -2.3 % | -2.5 % | +0.0 % | +4.6 % |
| inv_2 | fall | metal1 | 1 | -3.1 % | -4.4 % | -4.3 % | -3.7 % |
| inv_2 | fall | metal2 | 0.14 | -2.2 % | -2.4 % | +0.1 % | +4.6 % |
| inv_2 | fall | metal2 | 1 | -2.9 % | -4.3 % | -4.3 % | -3.6 % |
| inv_2 | rise | metal1 | 0.14 | -4.6 % | -6.9 % | -6.5 % | -4.6 % |
| inv_2 | rise | metal1 | 1 | -5.5 % | -8.0 % | -8.3 % | -8.1 % |
| inv_2 | rise | metal2 | 0.14 | -4.4 % | -6.8 % | -6.4 % | -4.6 % |
| inv_2 | rise | metal2 | 1 | -5.1 % | -7.9 % | -8.3 % | -8.1 % |
| nand2_4 | fall | metal1 | 0.14 | -0.6 % | -0.5 % | +1.9 % | +6.7 % |
| nand2_4 | fall | metal1 | 1 | -1.2 % | -2.5 % | -2.8 % | -2.2 % |
| nand2_4 | fall | metal2 | 0.14 | -0.6 % | -0.4 % | +1.9 % | +6.6 % |
| nand2_4 | fall | metal2 | 1 | -1.1 % | -2.3 % | -2.7 % | -2.2 % |
| nand2_4 | rise | metal1 | 0.14 | -1.1 % | -3.6 % | -3.6 % | -1.3 % |
| nand2_4 | rise | metal1 | 1 | -1.8 % | -5.0 % | -6.5 % | -6.8 % |
| nand2_4 | rise | metal2 | 0.14 | -0.9 % | -3.4 % | -3.5 % | -1.3 % |
| nand2_4 | rise | metal2 | 1 | -1.5 % | -4.6 % | -6.3 % | -6.7 % |
| nor3_1 | fall | metal1 | 0.14 | -6.2 % | -7.5 % | -5.3 % | -2.0 % |
| nor3_1 | fall | metal1 | 1 | -6.9 % | -8.0 % | -7.0 % | -5.9 % |
| nor3_1 | fall | metal2 | 0.14 | -5.9 % | -7.5 % | -5.4 % | -2.1 % |
| nor3_1 | fall | metal2 | 1 | -6.5 % | -8.1 % | -7.2 % | -6.0 % |
| nor3_1 | rise | metal1 | 0.14 | -2.5 % | -3.9 % | -3.9 % | -3.6 % |
| nor3_1 | rise | metal1 | 1 | -2.9 % | -4.2 % | -4.3 % | -4.2 % |
| nor3_1 | rise | metal2 | 0.14 | -2.3 % | -3.9 % | -3.9 % | -3.6 % |
| nor3_1 | rise | metal2 | 1 | -2.7 % | -4.1 % | -4.3 % | -4.2 % |
| a22oi_1 | fall | metal1 | 0.14 | -3.1 % | -4.3 % | -3.5 % | -2.0 % |
| a22oi_1 | fall | metal1 | 1 | -3.5 % | -4.8 % | -4.7 % | -4.4 % |
| a22oi_1 | fall | metal2 | 0.14 | -3.0 % | -4.3 % | -3.6 % | -2.0 % |
| a22oi_1 | fall | metal2 | 1 | -3.3 % | -4.7 % | -4.6 % | -4.4 % |
| a22oi_1 | rise | metal1 | 0.14 | -2.1 % | -4.0 % | -4.5 % | -4.2 % |
| a22oi_1 | rise | metal1 | 1 | -2.5 % | -4.4 % | -4.9 % | -5.1 % |
| a22oi_1 | rise | metal2 | 0.14 | -1.9 % | -3.9 % | -4.5 % | -4.2 % |
| a22oi_1 | rise | metal2 | 1 | -2.3 % | -4.3 % | -4.9 % | -5.1 % |
| o21ai_2 | fall | metal1 | 0.14 | -2.1 % | -3.2 % | -1.9 % | +1.1 % |
| o21ai_2 | fall | metal1 | 1 | -2.6 % | -4.2 % | -4.3 % | -3.7 % |
| o21ai_2 | fall | metal2 | 0.14 | -2.0 % | -3.1 % | -2.0 % | +1.0 % |
| o21ai_2 | fall | metal2 | 1 | -2.4 % | -4.1 % | -4.3 % | -3.8 % |
| o21ai_2 | rise | metal1 | 0.14 | -1.6 % | -3.7 % | -4.1 % | -3.4 % |
| o21ai_2 | rise | metal1 | 1 | -2.1 % | -4.3 % | -5.0 % | -5.1 % |
| o21ai_2 | rise | metal2 | 0.14 | -1.5 % | -3.6 % | -4.1 % | -3.4 % |
| o21ai_2 | rise | metal2 | 1 | -1.8 % | -4.1 % | -4.9 % | -5.1 % |
| mux2i_1 | fall | metal1 | 0.14 | -2.8 % | -4.0 % | -3.2 % | -1.6 % |
| mux2i_1 | fall | metal1 | 1 | -3.3 % | -4.7 % | -4.6 % | -4.3 % |
| mux2i_1 | fall | metal2 | 0.14 | -2.7 % | -4.0 % | -3.2 % | -1.6 % |
| mux2i_1 | fall | metal2 | 1 | -3.1 % | -4.6 % | -4.6 % | -4.3 % |
| mux2i_1 | rise | metal1 | 0.14 | -2.9 % | -4.7 % | -5.0 % | -4.7 % |
| mux2i_1 | rise | metal1 | 1 | -3.3 % | -5.1 % | -5.5 % | -5.6 % |
| mux2i_1 | rise | metal2 | 0.14 | -2.8 % | -4.6 % | -5.0 % | -4.7 % |
| mux2i_1 | rise | metal2 | 1 | -3.1 % | -5.0 % | -5.5 % | -5.6 % |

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
| nor3_1 | metal1 | 50 | 311.5 | 85.5 | 198.5 | 339.6 | 90.0 | 214.8 | 60.2 | 76.5 | +8.2 % |
| nor3_1 | metal1 | 200 | 613.1 | 129.7 | 371.4 | 718.0 | 143.6 | 430.8 | 233.1 | 292.5 | +16.0 % |
| nor3_1 | metal1 | 500 | 1210.2 | 216.3 | 713.3 | 1466.1 | 248.4 | 857.2 | 574.9 | 718.9 | +20.2 % |
| nor3_1 | metal1 | 1000 | 2206.6 | 365.4 | 1286.0 | 2708.7 | 422.5 | 1565.6 | 1147.7 | 1427.3 | +21.7 % |
| nor3_1 | metal2 | 50 | 303.4 | 84.1 | 193.7 | 322.8 | 87.3 | 205.0 | 55.4 | 66.7 | +5.8 % |
| nor3_1 | metal2 | 200 | 581.2 | 125.2 | 353.2 | 652.7 | 134.5 | 393.6 | 214.9 | 255.3 | +11.4 % |
| nor3_1 | metal2 | 500 | 1131.0 | 205.0 | 668.0 | 1304.2 | 225.8 | 765.0 | 529.7 | 626.7 | +14.5 % |
| nor3_1 | metal2 | 1000 | 2048.0 | 342.4 | 1195.2 | 2386.0 | 377.5 | 1381.7 | 1056.9 | 1243.4 | +15.6 % |
| a22oi_1 | metal1 | 50 | 269.5 | 110.0 | 189.8 | 287.7 | 116.5 | 202.1 | 45.5 | 57.9 | +6.5 % |
| a22oi_1 | metal1 | 200 | 466.1 | 180.7 | 323.4 | 534.1 | 204.4 | 369.3 | 179.2 | 225.0 | +14.2 % |
| a22oi_1 | metal1 | 500 | 857.6 | 321.9 | 589.7 | 1022.8 | 377.9 | 700.3 | 445.5 | 556.1 | +18.8 % |
| a22oi_1 | metal1 | 1000 | 1513.3 | 562.4 | 1037.8 | 1835.2 | 667.0 | 1251.1 | 893.6 | 1106.9 | +20.6 % |
| a22oi_1 | metal2 | 50 | 264.2 | 108.1 | 186.1 | 276.8 | 112.6 | 194.7 | 41.9 | 50.5 | +4.6 % |
| a22oi_1 | metal2 | 200 | 445.3 | 173.3 | 309.3 | 491.5 | 189.2 | 340.4 | 165.1 | 196.2 | +10.0 % |
| a22oi_1 | metal2 | 500 | 805.7 | 303.3 | 554.5 | 917.1 | 340.4 | 628.7 | 410.3 | 484.5 | +13.4 % |
| a22oi_1 | metal2 | 1000 | 1409.3 | 524.7 | 967.0 | 1624.3 | 592.1 | 1108.2 | 822.8 | 963.9 | +14.6 % |
| o21ai_2 | metal1 | 50 | 198.1 | 91.5 | 144.8 | 207.2 | 94.9 | 151.1 | 24.0 | 30.2 | +4.3 % |
| o21ai_2 | metal1 | 200 | 298.4 | 128.3 | 213.4 | 332.1 | 139.7 | 235.9 | 92.5 | 115.1 | +10.6 % |
| o21ai_2 | metal1 | 500 | 498.0 | 201.2 | 349.6 | 578.5 | 227.1 | 402.8 | 228.8 | 282.0 | +15.2 % |
| o21ai_2 | metal1 | 1000 | 834.6 | 327.8 | 581.2 | 987.4 | 372.8 | 680.1 | 460.4 | 559.2 | +17.0 % |
| o21ai_2 | metal2 | 50 | 195.4 | 90.5 | 142.9 | 201.7 | 92.8 | 147.3 | 22.1 | 26.4 | +3.0 % |
| o21ai_2 | metal2 | 200 | 287.9 | 124.5 | 206.2 | 310.6 | 132.1 | 221.4 | 85.4 | 100.5 | +7.4 % |
| o21ai_2 | metal2 | 500 | 471.8 | 191.7 | 331.7 | 525.3 | 208.3 | 366.8 | 210.9 | 245.9 | +10.6 % |
| o21ai_2 | metal2 | 1000 | 781.8 | 308.4 | 545.1 | 881.5 | 335.1 | 608.3 | 424.3 | 487.5 | +11.6 % |
| mux2i_1 | metal1 | 50 | 266.0 | 113.5 | 189.8 | 284.3 | 120.0 | 202.1 | 46.1 | 58.5 | +6.5 % |
| mux2i_1 | metal1 | 200 | 463.7 | 184.2 | 324.0 | 531.9 | 207.8 | 369.9 | 180.4 | 226.2 | +14.2 % |
| mux2i_1 | metal1 | 500 | 857.1 | 325.3 | 591.2 | 1022.5 | 381.2 | 701.8 | 447.6 | 558.2 | +18.7 % |
| mux2i_1 | metal1 | 1000 | 1515.8 | 565.2 | 1040.5 | 1837.5 | 670.0 | 1253.8 | 896.9 | 1110.2 | +20.5 % |
| mux2i_1 | metal2 | 50 | 260.6 | 111.6 | 186.1 | 273.3 | 116.1 | 194.7 | 42.5 | 51.1 | +4.6 % |
| mux2i_1 | metal2 | 200 | 442.8 | 176.8 | 309.8 | 489.1 | 192.7 | 340.9 | 166.2 | 197.3 | +10.0 % |
| mux2i_1 | metal2 | 500 | 805.0 | 306.8 | 555.9 | 916.4 | 343.8 | 630.1 | 412.3 | 486.5 | +13.3 % |
| mux2i_1 | metal2 | 1000 | 1411.5 | 527.7 | 969.6 | 1626.0 | 595.2 | 1110.6 | 826.0 | 967.0 | +14.5 % |

The wide wire is slower than the close one on 48 of the 48 rows.

## Figure

![transistor-run delay against wire length](wires.png)

The average delay of the transistor runs under the middle slew (0.122474 ns) against wire length, one panel a metal, one line a cell and width (solid close, dashed wide); length 0 is the run with no wire. Written with the report (build/data/wires.csv of 2026-12-20 18:52 UTC, commit b4f13ba).
