# Fan-out benches FO1 to FO8

Made by `python -m calef report` from build/data/fanout.csv of the run of 2026-12-20 22:43 UTC, sources at commit 75a51ff; corner tt (1.8 V, 25 C).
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
| nor3_1 | B | negative_unate | {!A&!C} | 268.8 | yes (only state) |
| nor3_1 | C | negative_unate | {!A&!B} | 233.2 | yes (only state) |
| a22oi_1 | A1 | negative_unate | {A2&!B1&!B2} | 203.0 | no |
| a22oi_1 | A1 | negative_unate | {A2&!B1&B2} | 225.4 | no |
| a22oi_1 | A1 | negative_unate | {A2&B1&!B2} | 240.8 | yes |
| a22oi_1 | A2 | negative_unate | {A1&!B1&!B2} | 205.4 | no |
| a22oi_1 | A2 | negative_unate | {A1&!B1&B2} | 230.2 | no |
| a22oi_1 | A2 | negative_unate | {A1&B1&!B2} | 245.7 | yes |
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
| 1 | 43.9 | 28.4 | 36.1 | 36.1 | 19.6 | 4.69 | 4.32 |
| 2 | 65.2 | 42.2 | 53.7 | 64.2 | 32.9 | 9.38 | 8.65 |
| 3 | 86.5 | 59.1 | 72.8 | 96.5 | 47.9 | 14.07 | 12.97 |
| 4 | 108.4 | 76.6 | 92.5 | 125.8 | 63.3 | 18.77 | 17.30 |
| 5 | 130.9 | 94.3 | 112.6 | 154.4 | 78.5 | 23.46 | 21.62 |
| 6 | 154.0 | 111.9 | 132.9 | 182.8 | 93.8 | 28.15 | 25.95 |
| 7 | 177.6 | 129.5 | 153.6 | 210.5 | 108.9 | 32.84 | 30.27 |
| 8 | 201.6 | 147.1 | 174.4 | 237.9 | 124.0 | 37.53 | 34.60 |

## nand2_4 A {B}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 54.9 | 40.2 | 47.6 | 41.3 | 31.3 | 9.17 | 8.58 |
| 2 | 79.1 | 58.2 | 68.6 | 66.7 | 50.3 | 18.34 | 17.16 |
| 3 | 104.3 | 78.7 | 91.5 | 96.3 | 71.0 | 27.51 | 25.74 |
| 4 | 131.3 | 100.2 | 115.7 | 128.8 | 92.4 | 36.68 | 34.33 |
| 5 | 160.0 | 122.0 | 141.0 | 166.6 | 114.3 | 45.85 | 42.91 |
| 6 | 189.2 | 144.2 | 166.7 | 199.4 | 136.5 | 55.02 | 51.49 |
| 7 | 218.7 | 166.5 | 192.6 | 230.5 | 158.9 | 64.19 | 60.07 |
| 8 | 248.2 | 188.8 | 218.5 | 261.8 | 181.6 | 73.36 | 68.65 |

## nand2_4 B {A}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 65.5 | 44.5 | 55.0 | 51.4 | 29.1 | 9.39 | 8.47 |
| 2 | 90.3 | 63.1 | 76.7 | 79.0 | 46.1 | 18.78 | 16.94 |
| 3 | 116.5 | 82.0 | 99.3 | 108.7 | 63.9 | 28.16 | 25.42 |
| 4 | 144.1 | 101.2 | 122.7 | 140.4 | 82.1 | 37.55 | 33.89 |
| 5 | 173.0 | 120.7 | 146.8 | 175.6 | 100.9 | 46.94 | 42.36 |
| 6 | 202.5 | 140.3 | 171.4 | 208.8 | 120.0 | 56.33 | 50.83 |
| 7 | 232.3 | 160.0 | 196.2 | 240.0 | 139.6 | 65.72 | 59.30 |
| 8 | 262.2 | 179.8 | 221.0 | 270.2 | 159.4 | 75.11 | 67.78 |

## nor3_1 A {!B&!C}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 189.8 | 77.6 | 133.7 | 183.9 | 58.0 | 2.55 | 2.25 |
| 2 | 250.1 | 107.2 | 178.6 | 275.9 | 85.0 | 5.09 | 4.51 |
| 3 | 310.9 | 137.7 | 224.3 | 363.8 | 114.4 | 7.64 | 6.76 |
| 4 | 373.0 | 169.2 | 271.1 | 451.2 | 145.1 | 10.18 | 9.01 |
| 5 | 436.3 | 201.6 | 319.0 | 538.7 | 176.4 | 12.73 | 11.26 |
| 6 | 500.6 | 234.5 | 367.5 | 626.0 | 207.8 | 15.27 | 13.52 |
| 7 | 565.1 | 267.7 | 416.4 | 713.3 | 239.4 | 17.82 | 15.77 |
| 8 | 629.7 | 301.0 | 465.3 | 800.6 | 271.0 | 20.37 | 18.02 |

## nor3_1 B {!A&!C}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 177.4 | 75.6 | 126.5 | 194.2 | 54.1 | 2.69 | 2.17 |
| 2 | 238.7 | 105.5 | 172.1 | 290.1 | 82.8 | 5.37 | 4.33 |
| 3 | 301.5 | 137.5 | 219.5 | 384.2 | 114.9 | 8.06 | 6.50 |
| 4 | 366.4 | 171.1 | 268.8 | 478.0 | 148.5 | 10.75 | 8.66 |
| 5 | 432.8 | 206.2 | 319.5 | 571.8 | 182.4 | 13.43 | 10.83 |
| 6 | 499.9 | 242.1 | 371.0 | 665.6 | 216.0 | 16.12 | 12.99 |
| 7 | 567.8 | 278.2 | 423.0 | 759.2 | 249.2 | 18.81 | 15.16 |
| 8 | 636.3 | 314.0 | 475.2 | 852.5 | 281.8 | 21.50 | 17.32 |

## nor3_1 C {!A&!B}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 136.7 | 62.5 | 99.6 | 185.9 | 49.5 | 2.50 | 1.95 |
| 2 | 195.5 | 89.3 | 142.4 | 274.7 | 75.9 | 5.01 | 3.89 |
| 3 | 256.4 | 117.5 | 186.9 | 362.2 | 104.8 | 7.51 | 5.84 |
| 4 | 318.8 | 147.5 | 233.2 | 449.8 | 134.4 | 10.01 | 7.78 |
| 5 | 382.2 | 179.0 | 280.6 | 537.0 | 163.8 | 12.52 | 9.73 |
| 6 | 446.6 | 210.9 | 328.8 | 623.9 | 192.7 | 15.02 | 11.67 |
| 7 | 512.0 | 242.5 | 377.3 | 710.3 | 221.3 | 17.52 | 13.62 |
| 8 | 578.4 | 273.5 | 426.0 | 796.3 | 249.3 | 20.03 | 15.56 |

## a22oi_1 A1 {A2&B1&!B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 171.2 | 90.9 | 131.1 | 135.2 | 75.0 | 2.29 | 2.20 |
| 2 | 214.6 | 118.9 | 166.8 | 188.4 | 100.5 | 4.58 | 4.40 |
| 3 | 259.3 | 147.7 | 203.5 | 244.5 | 127.9 | 6.86 | 6.60 |
| 4 | 304.3 | 177.3 | 240.8 | 310.6 | 156.5 | 9.15 | 8.80 |
| 5 | 349.8 | 207.8 | 278.8 | 382.4 | 185.8 | 11.44 | 11.00 |
| 6 | 395.6 | 239.2 | 317.4 | 444.1 | 215.4 | 13.73 | 13.20 |
| 7 | 441.9 | 271.0 | 356.4 | 502.9 | 245.1 | 16.02 | 15.40 |
| 8 | 488.3 | 303.1 | 395.7 | 560.4 | 274.9 | 18.30 | 17.60 |

## a22oi_1 A2 {A1&B1&!B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 191.1 | 89.0 | 140.1 | 153.3 | 67.1 | 2.35 | 2.14 |
| 2 | 235.3 | 114.4 | 174.8 | 207.7 | 88.3 | 4.70 | 4.29 |
| 3 | 280.3 | 139.9 | 210.1 | 264.8 | 110.4 | 7.05 | 6.43 |
| 4 | 325.7 | 165.9 | 245.8 | 327.7 | 133.3 | 9.39 | 8.58 |
| 5 | 371.2 | 192.4 | 281.8 | 388.7 | 156.9 | 11.74 | 10.72 |
| 6 | 416.9 | 219.4 | 318.2 | 447.1 | 180.9 | 14.09 | 12.87 |
| 7 | 462.8 | 246.8 | 354.8 | 504.3 | 205.2 | 16.44 | 15.01 |
| 8 | 509.1 | 274.3 | 391.7 | 560.7 | 229.7 | 18.79 | 17.16 |

## a22oi_1 B1 {A1&!A2&B2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 146.5 | 77.4 | 112.0 | 138.4 | 68.0 | 2.39 | 2.12 |
| 2 | 189.1 | 105.1 | 147.1 | 195.5 | 93.2 | 4.78 | 4.23 |
| 3 | 234.3 | 133.7 | 184.0 | 263.1 | 120.3 | 7.17 | 6.35 |
| 4 | 281.9 | 163.4 | 222.6 | 335.2 | 148.3 | 9.56 | 8.46 |
| 5 | 330.5 | 194.2 | 262.4 | 399.1 | 176.8 | 11.96 | 10.58 |
| 6 | 379.8 | 225.9 | 302.9 | 460.0 | 205.3 | 14.35 | 12.69 |
| 7 | 429.3 | 258.2 | 343.8 | 519.4 | 233.7 | 16.74 | 14.81 |
| 8 | 478.9 | 290.8 | 384.9 | 579.0 | 262.3 | 19.13 | 16.92 |

## a22oi_1 B2 {A1&!A2&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 165.2 | 77.4 | 121.3 | 155.0 | 59.7 | 2.38 | 2.05 |
| 2 | 208.7 | 102.2 | 155.5 | 211.5 | 80.4 | 4.77 | 4.10 |
| 3 | 254.1 | 127.3 | 190.7 | 274.1 | 101.8 | 7.15 | 6.15 |
| 4 | 301.3 | 152.9 | 227.1 | 336.8 | 123.8 | 9.53 | 8.20 |
| 5 | 349.4 | 179.0 | 264.2 | 396.9 | 146.3 | 11.91 | 10.25 |
| 6 | 398.1 | 205.5 | 301.8 | 455.6 | 169.1 | 14.30 | 12.30 |
| 7 | 447.4 | 232.2 | 339.8 | 513.3 | 192.0 | 16.68 | 14.35 |
| 8 | 496.8 | 259.1 | 377.9 | 570.3 | 215.0 | 19.06 | 16.40 |

## o21ai_2 A1 {!A2&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 138.5 | 72.6 | 105.6 | 113.9 | 42.9 | 5.03 | 4.59 |
| 2 | 184.3 | 100.0 | 142.2 | 171.8 | 65.3 | 10.07 | 9.18 |
| 3 | 231.2 | 127.4 | 179.3 | 237.9 | 89.0 | 15.10 | 13.76 |
| 4 | 279.1 | 155.3 | 217.2 | 301.8 | 113.7 | 20.13 | 18.35 |
| 5 | 327.7 | 183.8 | 255.8 | 362.0 | 139.0 | 25.16 | 22.94 |
| 6 | 376.8 | 212.7 | 294.8 | 421.0 | 164.8 | 30.20 | 27.53 |
| 7 | 426.2 | 241.8 | 334.0 | 479.7 | 190.7 | 35.23 | 32.11 |
| 8 | 475.7 | 271.1 | 373.4 | 538.4 | 216.8 | 40.26 | 36.70 |

## o21ai_2 A2 {!A1&B1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 115.3 | 60.0 | 87.7 | 110.6 | 34.5 | 4.65 | 3.82 |
| 2 | 156.5 | 84.6 | 120.5 | 167.0 | 54.0 | 9.30 | 7.63 |
| 3 | 199.7 | 109.3 | 154.5 | 229.3 | 74.5 | 13.96 | 11.45 |
| 4 | 245.0 | 134.6 | 189.8 | 286.5 | 95.8 | 18.61 | 15.27 |
| 5 | 291.6 | 160.3 | 226.0 | 342.0 | 117.5 | 23.26 | 19.09 |
| 6 | 338.8 | 186.1 | 262.4 | 396.1 | 139.3 | 27.91 | 22.90 |
| 7 | 386.3 | 211.8 | 299.1 | 450.7 | 161.3 | 32.56 | 26.72 |
| 8 | 434.3 | 237.3 | 335.8 | 505.7 | 183.1 | 37.21 | 30.54 |

## o21ai_2 B1 {A1&!A2}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 55.5 | 55.4 | 55.5 | 53.3 | 41.6 | 4.75 | 4.40 |
| 2 | 80.8 | 74.9 | 77.9 | 81.9 | 61.3 | 9.50 | 8.80 |
| 3 | 107.3 | 96.4 | 101.8 | 112.9 | 82.5 | 14.25 | 13.20 |
| 4 | 135.2 | 118.5 | 126.8 | 146.4 | 104.6 | 19.00 | 17.60 |
| 5 | 163.7 | 141.0 | 152.3 | 185.6 | 127.1 | 23.75 | 22.00 |
| 6 | 192.7 | 163.8 | 178.3 | 220.8 | 150.1 | 28.51 | 26.40 |
| 7 | 222.2 | 186.7 | 204.5 | 253.3 | 173.3 | 33.26 | 30.79 |
| 8 | 252.0 | 209.6 | 230.8 | 284.2 | 196.8 | 38.01 | 35.19 |

## mux2i_1 A0 {A1&!S}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 133.3 | 59.2 | 96.2 | 117.0 | 57.4 | 2.33 | 2.01 |
| 2 | 174.7 | 86.1 | 130.4 | 171.4 | 81.8 | 4.65 | 4.02 |
| 3 | 219.0 | 113.9 | 166.4 | 234.0 | 107.6 | 6.98 | 6.03 |
| 4 | 265.7 | 142.4 | 204.1 | 302.6 | 134.2 | 9.31 | 8.04 |
| 5 | 313.9 | 172.0 | 242.9 | 363.2 | 160.9 | 11.64 | 10.05 |
| 6 | 362.3 | 202.3 | 282.3 | 420.3 | 187.5 | 13.96 | 12.06 |
| 7 | 410.6 | 233.0 | 321.8 | 477.3 | 214.3 | 16.29 | 14.07 |
| 8 | 459.0 | 263.8 | 361.4 | 535.1 | 241.2 | 18.62 | 16.08 |

## mux2i_1 A1 {A0&S}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 138.4 | 61.5 | 100.0 | 120.9 | 58.7 | 2.50 | 2.14 |
| 2 | 182.6 | 90.6 | 136.6 | 181.2 | 85.2 | 4.99 | 4.29 |
| 3 | 229.8 | 121.0 | 175.4 | 254.9 | 113.8 | 7.49 | 6.43 |
| 4 | 279.9 | 152.5 | 216.2 | 325.6 | 143.0 | 9.99 | 8.58 |
| 5 | 331.4 | 185.3 | 258.3 | 389.9 | 172.3 | 12.48 | 10.72 |
| 6 | 383.1 | 218.8 | 301.0 | 451.8 | 201.6 | 14.98 | 12.87 |
| 7 | 434.8 | 252.7 | 343.8 | 514.9 | 231.1 | 17.47 | 15.01 |
| 8 | 486.7 | 286.6 | 386.6 | 578.2 | 260.6 | 19.97 | 17.16 |

## mux2i_1 S, negative_unate {!A0&A1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 186.8 | 101.3 | 144.0 | 179.5 | 71.3 | 4.86 | 4.49 |
| 2 | 279.2 | 157.8 | 218.5 | 293.9 | 119.8 | 9.73 | 8.98 |
| 3 | 373.8 | 214.7 | 294.2 | 409.8 | 169.6 | 14.59 | 13.47 |
| 4 | 469.7 | 271.6 | 370.7 | 523.4 | 219.7 | 19.46 | 17.96 |
| 5 | 566.9 | 327.7 | 447.3 | 636.6 | 270.8 | 24.32 | 22.45 |
| 6 | 666.2 | 382.8 | 524.5 | 749.2 | 323.4 | 29.19 | 26.94 |
| 7 | 767.1 | 436.9 | 602.0 | 861.5 | 377.6 | 34.05 | 31.43 |
| 8 | 869.0 | 490.2 | 679.6 | 973.6 | 434.3 | 38.91 | 35.92 |

## mux2i_1 S, positive_unate {A0&!A1}, extracted

| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | load at tPLH (fF) | load at tPHL (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 224.3 | 135.6 | 180.0 | 174.8 | 54.6 | 4.86 | 4.49 |
| 2 | 312.9 | 174.9 | 243.9 | 281.2 | 86.6 | 9.73 | 8.98 |
| 3 | 397.9 | 212.6 | 305.2 | 386.6 | 120.0 | 14.59 | 13.47 |
| 4 | 480.4 | 249.1 | 364.8 | 491.9 | 155.0 | 19.46 | 17.96 |
| 5 | 561.3 | 284.8 | 423.1 | 597.1 | 191.2 | 24.32 | 22.45 |
| 6 | 641.1 | 319.8 | 480.4 | 702.0 | 228.1 | 29.19 | 26.94 |
| 7 | 719.9 | 354.1 | 537.0 | 807.1 | 265.8 | 34.05 | 31.43 |
| 8 | 798.0 | 388.0 | 593.0 | 912.2 | 304.9 | 38.91 | 35.92 |

## Pre-layout figure at FO4: average delay

Plain: the kit's subcircuit (no junction capacitance); devices: the extracted devices without wiring capacitance. Differences in % of plain; junction + wiring = extracted against plain (the interconnect study, Section IV, Figure 12).

| cell | pin | timing_sense | extracted (ps) | plain (ps) | devices (ps) | extracted vs plain | junction | wiring |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A | negative_unate | 92.5 | 79.7 | 81.1 | +16.0 % | +1.7 % | +14.3 % |
| nand2_4 | A | negative_unate | 115.7 | 97.7 | 100.4 | +18.5 % | +2.7 % | +15.7 % |
| nand2_4 | B | negative_unate | 122.7 | 100.7 | 104.8 | +21.8 % | +4.1 % | +17.7 % |
| nor3_1 | A | negative_unate | 271.1 | 201.5 | 216.6 | +34.6 % | +7.5 % | +27.1 % |
| nor3_1 | B | negative_unate | 268.8 | 192.7 | 206.2 | +39.4 % | +7.0 % | +32.5 % |
| nor3_1 | C | negative_unate | 233.2 | 176.8 | 186.8 | +31.9 % | +5.7 % | +26.2 % |
| a22oi_1 | A1 | negative_unate | 240.8 | 175.1 | 194.7 | +37.5 % | +11.2 % | +26.3 % |
| a22oi_1 | A2 | negative_unate | 245.8 | 183.4 | 204.3 | +34.0 % | +11.4 % | +22.6 % |
| a22oi_1 | B1 | negative_unate | 222.6 | 161.6 | 176.3 | +37.8 % | +9.1 % | +28.6 % |
| a22oi_1 | B2 | negative_unate | 227.1 | 168.9 | 185.5 | +34.4 % | +9.8 % | +24.6 % |
| o21ai_2 | A1 | negative_unate | 217.2 | 164.1 | 174.5 | +32.4 % | +6.3 % | +26.0 % |
| o21ai_2 | A2 | negative_unate | 189.8 | 154.6 | 162.5 | +22.8 % | +5.1 % | +17.7 % |
| o21ai_2 | B1 | negative_unate | 126.8 | 104.8 | 108.8 | +21.0 % | +3.7 % | +17.2 % |
| mux2i_1 | A0 | negative_unate | 204.1 | 162.1 | 172.2 | +25.9 % | +6.2 % | +19.7 % |
| mux2i_1 | A1 | negative_unate | 216.2 | 162.1 | 172.3 | +33.4 % | +6.3 % | +27.1 % |
| mux2i_1 | S | negative_unate | 370.7 | 292.8 | 307.9 | +26.6 % | +5.2 % | +21.4 % |
| mux2i_1 | S | positive_unate | 364.8 | 278.3 | 298.9 | +31.1 % | +7.4 % | +23.7 % |

Sign-off: not run (no report of `signoff run signoff/calef.toml` in the build).
