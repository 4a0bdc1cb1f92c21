# Fan-out benches FO1 to FO8

Made by `python -m calef report` from build/data/fanout.csv of the run of 2026-12-20 16:24 UTC, sources at commit 15b2667; corner tt (1.8 V, 25 C).
Cells reported: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1. Each bench has an input ramp of the kit grid's middle slew into a shaping stage at the same fan-out, and gives both edges at FO1 to FO8. A pin keeps, for each timing_sense it has, the side state of that sense with the largest FO4 average on the extracted netlist. The table below lists what the build holds.

## Runs

| cell | pin | timing_sense | side state kept | netlists | fan-outs |
|---|---|---|---|---|---|
| inv_2 | A | negative_unate | {} | extracted, plain, devices | FO1 to FO8 |
| nand2_4 | A | negative_unate | {B} | extracted, plain, devices | FO1 to FO8 |
| nand2_4 | B | negative_unate | {A} | extracted, plain, devices | FO1 to FO8 |
| nor3_1 | A | negative_unate | {!B&!C} | extracted, plain, devices | FO1 to FO8 |
| nor3_1 | B | negative_unate | {!A&!C} | extracted, plain, devices | FO1 to FO8 |
| nor3_1 | C | negative_unate | {!A&!B} | extracted, plain, devices | FO1 to FO8 |
| a22oi_1 | A1 | negative_unate | {A2&B1&!B2} | extracted, plain, devices | FO1 to FO8 |
| a22oi_1 | A2 | negative_unate | {A1&B1&!B2} | extracted, plain, devices | FO1 to FO8 |
| a22oi_1 | B1 | negative_unate | {A1&!A2&B2} | extracted, plain, devices | FO1 to FO8 |
| a22oi_1 | B2 | negative_unate | {A1&!A2&B1} | extracted, plain, devices | FO1 to FO8 |
| o21ai_2 | A1 | negative_unate | {!A2&B1} | extracted, plain, devices | FO1 to FO8 |
| o21ai_2 | A2 | negative_unate | {!A1&B1} | extracted, plain, devices | FO1 to FO8 |
| o21ai_2 | B1 | negative_unate | {A1&!A2} | extracted, plain, devices | FO1 to FO8 |
| mux2i_1 | A0 | negative_unate | {A1&!S} | extracted, plain, devices | FO1 to FO8 |
| mux2i_1 | A1 | negative_unate | {A0&S} | extracted, plain, devices | FO1 to FO8 |
| mux2i_1 | S | negative_unate | {!A0&A1} | extracted, plain, devices | FO1 to FO8 |
| mux2i_1 | S | positive_unate | {A0&!A1} | extracted, plain, devices | FO1 to FO8 |

Not run: side states other than the kept ones, beyond FO4; OpenSTA on the extracted benches as timed paths (rings stage).

## Side states tried at FO4

Average delay at FO4 on the extracted netlist. A sense with one state is run only in it.

| cell | pin | timing_sense | side state | FO4 average (ps) | kept |
|---|---|---|---|---|---|
| inv_2 | A | negative_unate | {} | 92.5 | yes (only state) |
| nand2_4 | A | negative_unate | {B} | 115.7 | yes (only state) |
| nand2_4 | B | negative_unate | {A} | 122.7 | yes (only state) |
| nor3_1 | A | negative_unate | {!B&!C} | 271.1 | yes (only state) |
| nor3_1 | B | negative_unate | {!A&!C} | 268.7 | yes (only state) |
| nor3_1 | C | negative_unate | {!A&!B} | 233.2 | yes (only state) |
| a22oi_1 | A1 | negative_unate | {A2&!B1&!B2} | 203.0 | no |
| a22oi_1 | A1 | negative_unate | {A2&!B1&B2} | 225.4 | no |
| a22oi_1 | A1 | negative_unate | {A2&B1&!B2} | 240.8 | yes |
| a22oi_1 | A2 | negative_unate | {A1&!B1&!B2} | 205.4 | no |
| a22oi_1 | A2 | negative_unate | {A1&!B1&B2} | 230.2 | no |
| a22oi_1 | A2 | negative_unate | {A1&B1&!B2} | 245.8 | yes |
| a22oi_1 | B1 | negative_unate | {!A1&!A2&B2} | 173.8 | no |
| a22oi_1 | B1 | negative_unate | {!A1&A2&B2} | 207.5 | no |
| a22oi_1 | B1 | negative_unate | {A1&!A2&B2} | 222.6 | yes |
| a22oi_1 | B2 | negative_unate | {!A1&!A2&B1} | 176.0 | no |
| a22oi_1 | B2 | negative_unate | {!A1&A2&B1} | 211.7 | no |
| a22oi_1 | B2 | negative_unate | {A1&!A2&B1} | 227.0 | yes |
| o21ai_2 | A1 | negative_unate | {!A2&B1} | 217.2 | yes (only state) |
| o21ai_2 | A2 | negative_unate | {!A1&B1} | 189.8 | yes (only state) |
| o21ai_2 | B1 | negative_unate | {!A1&A2} | 118.0 | no |
| o21ai_2 | B1 | negative_unate | {A1&!A2} | 126.8 | yes |
| o21ai_2 | B1 | negative_unate | {A1&A2} | 107.1 | no |
| mux2i_1 | A0 | negative_unate | {!A1&!S} | 193.4 | no |
| mux2i_1 | A0 | negative_unate | {A1&!S} | 204.0 | yes |
| mux2i_1 | A1 | negative_unate | {!A0&S} | 211.0 | no |
| mux2i_1 | A1 | negative_unate | {A0&S} | 216.2 | yes |
| mux2i_1 | S | negative_unate | {!A0&A1} | 370.7 | yes (only state) |
| mux2i_1 | S | positive_unate | {A0&!A1} | 364.8 | yes (only state) |

## inv_2 A {}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 43.9 | 28.4 | 36.1 | 36.1 | 19.6 | 4.70 | 4.70 |
| 2 | 65.2 | 42.2 | 53.7 | 64.2 | 32.9 | 9.40 | 9.40 |
| 3 | 86.5 | 59.1 | 72.8 | 96.5 | 47.9 | 14.10 | 14.10 |
| 4 | 108.4 | 76.6 | 92.5 | 125.8 | 63.3 | 18.80 | 18.80 |
| 5 | 130.9 | 94.3 | 112.6 | 154.4 | 78.5 | 23.50 | 23.50 |
| 6 | 154.0 | 111.9 | 132.9 | 182.8 | 93.8 | 28.21 | 28.20 |
| 7 | 177.6 | 129.5 | 153.5 | 210.5 | 108.9 | 32.91 | 32.90 |
| 8 | 201.7 | 147.1 | 174.4 | 237.9 | 124.0 | 37.61 | 37.60 |

## nand2_4 A {B}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 54.9 | 40.2 | 47.6 | 41.3 | 31.3 | 9.40 | 9.40 |
| 2 | 79.1 | 58.2 | 68.6 | 66.7 | 50.3 | 18.81 | 18.81 |
| 3 | 104.3 | 78.7 | 91.5 | 96.3 | 71.0 | 28.21 | 28.21 |
| 4 | 131.3 | 100.2 | 115.7 | 128.7 | 92.4 | 37.61 | 37.61 |
| 5 | 160.0 | 122.1 | 141.0 | 166.6 | 114.3 | 47.02 | 47.01 |
| 6 | 189.2 | 144.2 | 166.7 | 199.4 | 136.4 | 56.42 | 56.42 |
| 7 | 218.7 | 166.5 | 192.6 | 230.5 | 158.9 | 65.82 | 65.82 |
| 8 | 248.2 | 188.8 | 218.5 | 261.8 | 181.6 | 75.23 | 75.22 |

## nand2_4 B {A}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 65.5 | 44.5 | 55.0 | 51.5 | 29.1 | 9.49 | 9.34 |
| 2 | 90.3 | 63.1 | 76.7 | 79.0 | 46.2 | 18.98 | 18.67 |
| 3 | 116.5 | 82.0 | 99.3 | 108.7 | 63.9 | 28.47 | 28.01 |
| 4 | 144.1 | 101.2 | 122.7 | 140.4 | 82.1 | 37.96 | 37.35 |
| 5 | 173.0 | 120.7 | 146.8 | 175.7 | 100.9 | 47.45 | 46.68 |
| 6 | 202.5 | 140.3 | 171.4 | 208.8 | 120.0 | 56.94 | 56.02 |
| 7 | 232.3 | 160.0 | 196.2 | 240.0 | 139.6 | 66.43 | 65.36 |
| 8 | 262.2 | 179.8 | 221.0 | 270.2 | 159.4 | 75.92 | 74.69 |

## nor3_1 A {!B&!C}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 189.8 | 77.7 | 133.7 | 183.9 | 58.1 | 2.58 | 2.60 |
| 2 | 250.1 | 107.2 | 178.6 | 275.9 | 85.0 | 5.17 | 5.21 |
| 3 | 310.8 | 137.7 | 224.3 | 363.8 | 114.4 | 7.75 | 7.81 |
| 4 | 373.0 | 169.2 | 271.1 | 451.2 | 145.1 | 10.34 | 10.41 |
| 5 | 436.3 | 201.6 | 319.0 | 538.7 | 176.3 | 12.92 | 13.01 |
| 6 | 500.6 | 234.5 | 367.5 | 626.0 | 207.8 | 15.51 | 15.62 |
| 7 | 565.1 | 267.7 | 416.4 | 713.3 | 239.4 | 18.09 | 18.22 |
| 8 | 629.7 | 301.0 | 465.3 | 800.6 | 271.0 | 20.67 | 20.82 |

## nor3_1 B {!A&!C}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 177.4 | 75.7 | 126.6 | 194.2 | 54.2 | 2.71 | 2.73 |
| 2 | 238.8 | 105.6 | 172.2 | 290.1 | 82.8 | 5.43 | 5.46 |
| 3 | 301.5 | 137.4 | 219.4 | 384.2 | 115.0 | 8.14 | 8.19 |
| 4 | 366.4 | 171.1 | 268.7 | 478.0 | 148.5 | 10.85 | 10.92 |
| 5 | 432.7 | 206.2 | 319.4 | 571.8 | 182.3 | 13.57 | 13.66 |
| 6 | 499.9 | 242.1 | 371.0 | 665.6 | 216.0 | 16.28 | 16.39 |
| 7 | 567.8 | 278.2 | 423.0 | 759.2 | 249.2 | 19.00 | 19.12 |
| 8 | 636.3 | 314.0 | 475.2 | 852.5 | 281.8 | 21.71 | 21.85 |

## nor3_1 C {!A&!B}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 136.8 | 62.5 | 99.6 | 185.9 | 49.5 | 2.51 | 2.47 |
| 2 | 195.5 | 89.3 | 142.4 | 274.7 | 75.9 | 5.02 | 4.95 |
| 3 | 256.4 | 117.5 | 186.9 | 362.2 | 104.8 | 7.53 | 7.42 |
| 4 | 318.8 | 147.5 | 233.2 | 449.8 | 134.4 | 10.05 | 9.89 |
| 5 | 382.2 | 179.0 | 280.6 | 537.0 | 163.8 | 12.56 | 12.37 |
| 6 | 446.6 | 210.9 | 328.8 | 623.9 | 192.8 | 15.07 | 14.84 |
| 7 | 512.0 | 242.5 | 377.3 | 710.3 | 221.3 | 17.58 | 17.31 |
| 8 | 578.4 | 273.5 | 426.0 | 796.3 | 249.3 | 20.09 | 19.79 |

## a22oi_1 A1 {A2&B1&!B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 171.2 | 90.9 | 131.1 | 135.2 | 75.1 | 2.52 | 2.53 |
| 2 | 214.6 | 118.9 | 166.8 | 188.4 | 100.5 | 5.04 | 5.07 |
| 3 | 259.3 | 147.7 | 203.5 | 244.5 | 127.9 | 7.55 | 7.60 |
| 4 | 304.3 | 177.3 | 240.8 | 310.6 | 156.5 | 10.07 | 10.13 |
| 5 | 349.8 | 207.9 | 278.8 | 382.4 | 185.8 | 12.59 | 12.67 |
| 6 | 395.7 | 239.2 | 317.4 | 444.1 | 215.4 | 15.11 | 15.20 |
| 7 | 441.9 | 271.0 | 356.4 | 502.9 | 245.1 | 17.63 | 17.74 |
| 8 | 488.3 | 303.2 | 395.7 | 560.4 | 274.9 | 20.14 | 20.27 |

## a22oi_1 A2 {A1&B1&!B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 191.1 | 89.0 | 140.1 | 153.3 | 67.0 | 2.45 | 2.43 |
| 2 | 235.3 | 114.4 | 174.8 | 207.7 | 88.2 | 4.90 | 4.87 |
| 3 | 280.3 | 139.9 | 210.1 | 264.8 | 110.4 | 7.35 | 7.30 |
| 4 | 325.7 | 165.9 | 245.8 | 327.7 | 133.4 | 9.80 | 9.74 |
| 5 | 371.2 | 192.4 | 281.8 | 388.7 | 156.9 | 12.25 | 12.17 |
| 6 | 416.9 | 219.4 | 318.2 | 447.1 | 180.9 | 14.70 | 14.61 |
| 7 | 462.8 | 246.8 | 354.8 | 504.3 | 205.2 | 17.15 | 17.04 |
| 8 | 509.0 | 274.3 | 391.7 | 560.7 | 229.7 | 19.60 | 19.47 |

## a22oi_1 B1 {A1&!A2&B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 146.5 | 77.5 | 112.0 | 138.4 | 68.1 | 2.54 | 2.54 |
| 2 | 189.1 | 105.1 | 147.1 | 195.5 | 93.2 | 5.08 | 5.08 |
| 3 | 234.3 | 133.7 | 184.0 | 263.1 | 120.3 | 7.62 | 7.61 |
| 4 | 281.9 | 163.4 | 222.6 | 335.2 | 148.3 | 10.15 | 10.15 |
| 5 | 330.5 | 194.2 | 262.4 | 399.1 | 176.8 | 12.69 | 12.69 |
| 6 | 379.8 | 225.9 | 302.9 | 460.0 | 205.3 | 15.23 | 15.23 |
| 7 | 429.3 | 258.2 | 343.8 | 519.4 | 233.8 | 17.77 | 17.77 |
| 8 | 478.9 | 290.8 | 384.9 | 579.0 | 262.3 | 20.31 | 20.31 |

## a22oi_1 B2 {A1&!A2&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 165.1 | 77.4 | 121.3 | 155.0 | 59.8 | 2.44 | 2.41 |
| 2 | 208.8 | 102.2 | 155.5 | 211.5 | 80.4 | 4.89 | 4.83 |
| 3 | 254.1 | 127.3 | 190.7 | 274.1 | 101.7 | 7.33 | 7.24 |
| 4 | 301.2 | 152.9 | 227.1 | 336.8 | 123.8 | 9.77 | 9.65 |
| 5 | 349.4 | 179.0 | 264.2 | 396.9 | 146.3 | 12.21 | 12.06 |
| 6 | 398.2 | 205.5 | 301.8 | 455.6 | 169.0 | 14.66 | 14.48 |
| 7 | 447.4 | 232.2 | 339.8 | 513.3 | 192.0 | 17.10 | 16.89 |
| 8 | 496.8 | 259.1 | 377.9 | 570.3 | 215.0 | 19.54 | 19.30 |

## o21ai_2 A1 {!A2&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 138.5 | 72.6 | 105.6 | 113.9 | 42.9 | 5.17 | 5.12 |
| 2 | 184.3 | 100.0 | 142.2 | 171.8 | 65.3 | 10.34 | 10.25 |
| 3 | 231.2 | 127.5 | 179.3 | 238.0 | 89.1 | 15.51 | 15.37 |
| 4 | 279.1 | 155.3 | 217.2 | 301.8 | 113.7 | 20.67 | 20.49 |
| 5 | 327.7 | 183.8 | 255.8 | 362.0 | 139.0 | 25.84 | 25.61 |
| 6 | 376.8 | 212.7 | 294.8 | 421.0 | 164.8 | 31.01 | 30.74 |
| 7 | 426.2 | 241.8 | 334.0 | 479.7 | 190.7 | 36.18 | 35.86 |
| 8 | 475.7 | 271.1 | 373.4 | 538.4 | 216.8 | 41.35 | 40.98 |

## o21ai_2 A2 {!A1&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 115.3 | 60.1 | 87.7 | 110.6 | 34.5 | 4.70 | 4.62 |
| 2 | 156.5 | 84.6 | 120.5 | 167.0 | 53.9 | 9.40 | 9.23 |
| 3 | 199.7 | 109.3 | 154.5 | 229.3 | 74.5 | 14.10 | 13.85 |
| 4 | 245.0 | 134.6 | 189.8 | 286.5 | 95.8 | 18.80 | 18.46 |
| 5 | 291.6 | 160.3 | 226.0 | 342.0 | 117.5 | 23.50 | 23.08 |
| 6 | 338.8 | 186.1 | 262.5 | 396.1 | 139.4 | 28.19 | 27.69 |
| 7 | 386.3 | 211.9 | 299.1 | 450.7 | 161.3 | 32.89 | 32.31 |
| 8 | 434.3 | 237.3 | 335.8 | 505.7 | 183.2 | 37.59 | 36.92 |

## o21ai_2 B1 {A1&!A2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 55.6 | 55.4 | 55.5 | 53.3 | 41.6 | 4.81 | 4.81 |
| 2 | 80.8 | 74.9 | 77.8 | 81.9 | 61.3 | 9.62 | 9.62 |
| 3 | 107.3 | 96.4 | 101.8 | 112.9 | 82.6 | 14.42 | 14.42 |
| 4 | 135.2 | 118.5 | 126.8 | 146.4 | 104.6 | 19.23 | 19.23 |
| 5 | 163.7 | 141.0 | 152.3 | 185.6 | 127.1 | 24.04 | 24.04 |
| 6 | 192.7 | 163.8 | 178.3 | 220.8 | 150.0 | 28.85 | 28.85 |
| 7 | 222.3 | 186.7 | 204.5 | 253.3 | 173.3 | 33.66 | 33.66 |
| 8 | 252.0 | 209.6 | 230.8 | 284.2 | 196.8 | 38.47 | 38.46 |

## mux2i_1 A0 {A1&!S}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 133.3 | 59.2 | 96.2 | 117.1 | 57.4 | 2.44 | 2.44 |
| 2 | 174.8 | 86.1 | 130.4 | 171.4 | 81.8 | 4.89 | 4.88 |
| 3 | 218.9 | 113.9 | 166.4 | 234.0 | 107.7 | 7.33 | 7.32 |
| 4 | 265.7 | 142.4 | 204.1 | 302.6 | 134.2 | 9.77 | 9.75 |
| 5 | 313.9 | 172.0 | 242.9 | 363.2 | 160.9 | 12.21 | 12.19 |
| 6 | 362.3 | 202.3 | 282.3 | 420.3 | 187.5 | 14.66 | 14.63 |
| 7 | 410.6 | 233.0 | 321.8 | 477.3 | 214.3 | 17.10 | 17.07 |
| 8 | 459.0 | 263.8 | 361.4 | 535.1 | 241.2 | 19.54 | 19.51 |

## mux2i_1 A1 {A0&S}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 138.4 | 61.5 | 100.0 | 121.0 | 58.7 | 2.67 | 2.67 |
| 2 | 182.6 | 90.6 | 136.6 | 181.3 | 85.3 | 5.35 | 5.34 |
| 3 | 229.8 | 121.0 | 175.4 | 254.8 | 113.8 | 8.02 | 8.01 |
| 4 | 280.0 | 152.5 | 216.2 | 325.6 | 143.0 | 10.69 | 10.68 |
| 5 | 331.4 | 185.3 | 258.3 | 389.9 | 172.3 | 13.37 | 13.35 |
| 6 | 383.1 | 218.8 | 301.0 | 451.8 | 201.7 | 16.04 | 16.03 |
| 7 | 434.8 | 252.7 | 343.8 | 514.9 | 231.1 | 18.71 | 18.70 |
| 8 | 486.7 | 286.6 | 386.6 | 578.2 | 260.6 | 21.39 | 21.37 |

## mux2i_1 S, negative_unate {!A0&A1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 186.7 | 101.3 | 144.0 | 179.5 | 71.0 | 4.95 | 4.93 |
| 2 | 279.2 | 157.7 | 218.5 | 293.9 | 119.9 | 9.90 | 9.86 |
| 3 | 373.8 | 214.6 | 294.2 | 409.8 | 169.6 | 14.86 | 14.79 |
| 4 | 469.7 | 271.6 | 370.7 | 523.4 | 219.7 | 19.81 | 19.72 |
| 5 | 567.0 | 327.7 | 447.4 | 636.6 | 270.8 | 24.76 | 24.65 |
| 6 | 666.2 | 382.8 | 524.5 | 749.2 | 323.4 | 29.71 | 29.58 |
| 7 | 767.1 | 436.9 | 602.0 | 861.5 | 377.6 | 34.67 | 34.51 |
| 8 | 869.0 | 490.3 | 679.6 | 973.6 | 434.3 | 39.62 | 39.44 |

## mux2i_1 S, positive_unate {A0&!A1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 224.3 | 135.7 | 180.0 | 174.8 | 54.6 | 4.95 | 4.93 |
| 2 | 312.9 | 174.9 | 243.9 | 281.2 | 86.5 | 9.90 | 9.86 |
| 3 | 397.9 | 212.6 | 305.2 | 386.6 | 120.1 | 14.86 | 14.79 |
| 4 | 480.4 | 249.1 | 364.8 | 491.9 | 155.1 | 19.81 | 19.72 |
| 5 | 561.4 | 284.8 | 423.1 | 597.0 | 191.2 | 24.76 | 24.65 |
| 6 | 641.1 | 319.8 | 480.4 | 702.0 | 228.1 | 29.71 | 29.58 |
| 7 | 719.9 | 354.2 | 537.0 | 807.1 | 265.8 | 34.67 | 34.51 |
| 8 | 798.0 | 388.0 | 593.0 | 912.2 | 304.8 | 39.62 | 39.44 |

## Pre-layout figure at FO4: average delay

Plain: the kit's subcircuit (no junction capacitance); devices: the extracted devices without wiring capacitance. Differences in % of plain; junction + wiring = extracted against plain (the interconnect study, Section IV, Figure 12).

| cell | pin | timing_sense | extracted (ps) | plain (ps) | devices (ps) | extracted vs plain | junction | wiring |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A | negative_unate | 92.5 | 79.7 | 81.1 | +16.0 % | +1.7 % | +14.3 % |
| nand2_4 | A | negative_unate | 115.7 | 97.7 | 100.4 | +18.5 % | +2.8 % | +15.7 % |
| nand2_4 | B | negative_unate | 122.7 | 100.7 | 104.8 | +21.8 % | +4.1 % | +17.7 % |
| nor3_1 | A | negative_unate | 271.1 | 201.4 | 216.6 | +34.6 % | +7.5 % | +27.0 % |
| nor3_1 | B | negative_unate | 268.7 | 192.7 | 206.2 | +39.4 % | +7.0 % | +32.4 % |
| nor3_1 | C | negative_unate | 233.2 | 176.8 | 186.9 | +31.9 % | +5.7 % | +26.2 % |
| a22oi_1 | A1 | negative_unate | 240.8 | 175.1 | 194.7 | +37.5 % | +11.2 % | +26.3 % |
| a22oi_1 | A2 | negative_unate | 245.8 | 183.4 | 204.3 | +34.0 % | +11.4 % | +22.6 % |
| a22oi_1 | B1 | negative_unate | 222.6 | 161.6 | 176.4 | +37.8 % | +9.1 % | +28.6 % |
| a22oi_1 | B2 | negative_unate | 227.1 | 169.0 | 185.6 | +34.4 % | +9.8 % | +24.6 % |
| o21ai_2 | A1 | negative_unate | 217.2 | 164.1 | 174.5 | +32.4 % | +6.3 % | +26.0 % |
| o21ai_2 | A2 | negative_unate | 189.8 | 154.6 | 162.5 | +22.8 % | +5.1 % | +17.6 % |
| o21ai_2 | B1 | negative_unate | 126.8 | 104.9 | 108.8 | +20.9 % | +3.7 % | +17.2 % |
| mux2i_1 | A0 | negative_unate | 204.1 | 162.0 | 172.2 | +25.9 % | +6.3 % | +19.7 % |
| mux2i_1 | A1 | negative_unate | 216.2 | 162.1 | 172.3 | +33.4 % | +6.3 % | +27.1 % |
| mux2i_1 | S | negative_unate | 370.7 | 292.8 | 307.9 | +26.6 % | +5.2 % | +21.4 % |
| mux2i_1 | S | positive_unate | 364.8 | 278.3 | 299.0 | +31.0 % | +7.4 % | +23.6 % |

The kit median error, from the last `signoff run signoff/calef.toml` (2026-12-20 16:29 UTC): 3.92 % (extracted, tt).
