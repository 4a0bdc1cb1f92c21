# Input capacitance

Made by `python -m calef report` from build/data/cin.csv of the run of 2026-12-20 13:15 UTC, sources at commit ba40c7a; extracted netlists, corner tt.
Cin is the charge drawn through the pin over one edge divided by VDD, the largest over the pin's side states; the Liberty capacitance is the mean of rise and fall. The record check holds every Liberty capacitance and fan-out load to its pin's own record within 0.1 %, so a Cin read from another pin of the same cell is caught where the closest pair lies further apart than that.

| cell | pin | rise (fF) | fall (fF) | mean (fF) |
|---|---|---|---|---|
| inv_2 | A | 4.7009 | 4.7006 | 4.7008 |
| nand2_4 | A | 9.4032 | 9.4029 | 9.4031 |
| nand2_4 | B | 9.4906 | 9.3364 | 9.4135 |
| nor3_1 | A | 2.5842 | 2.6025 | 2.5934 |
| nor3_1 | B | 2.7136 | 2.7312 | 2.7224 |
| nor3_1 | C | 2.5115 | 2.4734 | 2.4925 |
| a22oi_1 | A1 | 2.5179 | 2.5336 | 2.5258 |
| a22oi_1 | A2 | 2.4497 | 2.4342 | 2.4420 |
| a22oi_1 | B1 | 2.5387 | 2.5383 | 2.5385 |
| a22oi_1 | B2 | 2.4428 | 2.4127 | 2.4278 |
| o21ai_2 | A1 | 5.1685 | 5.1230 | 5.1457 |
| o21ai_2 | A2 | 4.6990 | 4.6155 | 4.6573 |
| o21ai_2 | B1 | 4.8081 | 4.8081 | 4.8081 |
| mux2i_1 | A0 | 2.4425 | 2.4385 | 2.4405 |
| mux2i_1 | A1 | 2.6736 | 2.6709 | 2.6722 |
| mux2i_1 | S | 4.9525 | 4.9302 | 4.9413 |

The closest pair of each cell: a pair's gap is the largest of its rise, fall and mean gaps, because a swapped pin fails the check on any one of them.

| cell | closest pins | figure | gap | gap over the check's tolerance |
|---|---|---|---|---|
| nand2_4 | A, B | rise_capacitance | 0.92 % | 9 |
| nor3_1 | A, B | rise_capacitance | 4.77 % | 48 |
| a22oi_1 | A1, B1 | rise_capacitance | 0.82 % | 8 |
| o21ai_2 | A2, B1 | fall_capacitance | 4.01 % | 40 |
| mux2i_1 | A0, A1 | fall_capacitance | 8.70 % | 87 |

Cells with one input have no pair and are not listed in the second table.

## Second method

The loads of each extracted fan-out bench hang behind a 0 V source; the charge they draw over an output edge, divided by n and VDD, is set beside the Cin bench record of the same pin, side state and edge (from build/data/fanout.csv of the run of 2026-12-20 13:23 UTC). `python -m calef.checks cin-second` holds mux2i_1 A0 at FO4 to its record within 1.0 %.

| cell | pin | side state | edge | FO4 (fF) | record (fF) | difference | largest difference, FO1 to FO8 |
|---|---|---|---|---|---|---|---|
| inv_2 | A | (none) | rise | 4.7009 | 4.7009 | -0.001 % | -0.020 % |
| inv_2 | A | (none) | fall | 4.7013 | 4.7006 | +0.015 % | +0.051 % |
| nand2_4 | A | B | rise | 9.4028 | 9.4032 | -0.004 % | -0.024 % |
| nand2_4 | A | B | fall | 9.4026 | 9.4029 | -0.003 % | -0.020 % |
| nand2_4 | B | A | rise | 9.4918 | 9.4906 | +0.013 % | -0.027 % |
| nand2_4 | B | A | fall | 9.3504 | 9.3364 | +0.149 % | +0.175 % |
| nor3_1 | A | !B&!C | rise | 2.5878 | 2.5842 | +0.136 % | +0.297 % |
| nor3_1 | A | !B&!C | fall | 2.5887 | 2.6025 | -0.530 % | -0.630 % |
| nor3_1 | B | !A&!C | rise | 2.7177 | 2.7136 | +0.149 % | +0.241 % |
| nor3_1 | B | !A&!C | fall | 2.7180 | 2.7312 | -0.483 % | -0.577 % |
| nor3_1 | C | !A&!B | rise | 2.5116 | 2.5115 | +0.000 % | -0.065 % |
| nor3_1 | C | !A&!B | fall | 2.5117 | 2.4734 | +1.547 % | +1.547 % |
| a22oi_1 | A1 | A2&B1&!B2 | rise | 2.5202 | 2.5163 | +0.154 % | +0.253 % |
| a22oi_1 | A1 | A2&B1&!B2 | fall | 2.5197 | 2.5274 | -0.304 % | -0.377 % |
| a22oi_1 | A2 | A1&B1&!B2 | rise | 2.4516 | 2.4484 | +0.128 % | +0.146 % |
| a22oi_1 | A2 | A1&B1&!B2 | fall | 2.4276 | 2.4271 | +0.021 % | +0.160 % |
| a22oi_1 | B1 | A1&!A2&B2 | rise | 2.5387 | 2.5385 | +0.005 % | -0.051 % |
| a22oi_1 | B1 | A1&!A2&B2 | fall | 2.5384 | 2.5286 | +0.390 % | +0.423 % |
| a22oi_1 | B2 | A1&!A2&B1 | rise | 2.4424 | 2.4426 | -0.008 % | -0.059 % |
| a22oi_1 | B2 | A1&!A2&B1 | fall | 2.4183 | 2.4006 | +0.737 % | +0.797 % |
| o21ai_2 | A1 | !A2&B1 | rise | 5.1758 | 5.1685 | +0.141 % | +0.242 % |
| o21ai_2 | A1 | !A2&B1 | fall | 5.1078 | 5.1230 | -0.295 % | -0.440 % |
| o21ai_2 | A2 | !A1&B1 | rise | 4.6982 | 4.6990 | -0.018 % | -0.070 % |
| o21ai_2 | A2 | !A1&B1 | fall | 4.6333 | 4.6155 | +0.387 % | +0.418 % |
| o21ai_2 | B1 | A1&!A2 | rise | 4.8078 | 4.8076 | +0.002 % | -0.035 % |
| o21ai_2 | B1 | A1&!A2 | fall | 4.8072 | 4.8080 | -0.016 % | -0.060 % |
| mux2i_1 | A0 | A1&!S | rise | 2.4422 | 2.4425 | -0.012 % | -0.063 % |
| mux2i_1 | A0 | A1&!S | fall | 2.4418 | 2.4385 | +0.134 % | +0.139 % |
| mux2i_1 | A1 | A0&S | rise | 2.6426 | 2.6429 | -0.011 % | -0.048 % |
| mux2i_1 | A1 | A0&S | fall | 2.6407 | 2.6365 | +0.158 % | +0.161 % |
| mux2i_1 | S | !A0&A1 | rise | 4.9584 | 4.9525 | +0.119 % | +0.128 % |
| mux2i_1 | S | !A0&A1 | fall | 4.9320 | 4.9302 | +0.037 % | +0.077 % |
| mux2i_1 | S | A0&!A1 | rise | 4.7671 | 4.7619 | +0.110 % | +0.123 % |
| mux2i_1 | S | A0&!A1 | fall | 4.7552 | 4.7620 | -0.143 % | +0.212 % |
