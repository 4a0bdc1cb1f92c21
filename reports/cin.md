# Input capacitance

Made by `python -m calef report` from build/data/cin.csv of the run of 2026-12-20 22:32 UTC, sources at commit 75a51ff; extracted netlists, corner tt.
Cin is the charge drawn through the pin from rest to the end of the input ramp divided by VDD, the largest over the pin's side states; the Liberty capacitance is the mean of rise and fall. The charge that flows after the ramp, while the cell's output settles, is left out. The record check holds every Liberty capacitance and fan-out load to its pin's own record within 0.1 %, so a Cin read from another pin of the same cell is caught where the closest pair lies further apart than that.

| cell | pin | rise (fF) | fall (fF) | mean (fF) |
|---|---|---|---|---|
| inv_2 | A | 4.6914 | 4.3246 | 4.5080 |
| nand2_4 | A | 9.1703 | 8.5816 | 8.8759 |
| nand2_4 | B | 9.3882 | 8.4721 | 8.9301 |
| nor3_1 | A | 2.5457 | 2.2527 | 2.3992 |
| nor3_1 | B | 2.6870 | 2.1656 | 2.4263 |
| nor3_1 | C | 2.5034 | 1.9454 | 2.2244 |
| a22oi_1 | A1 | 2.2880 | 2.1995 | 2.2438 |
| a22oi_1 | A2 | 2.3484 | 2.1447 | 2.2466 |
| a22oi_1 | B1 | 2.3910 | 2.1153 | 2.2532 |
| a22oi_1 | B2 | 2.3827 | 2.0502 | 2.2164 |
| o21ai_2 | A1 | 5.0328 | 4.5878 | 4.8103 |
| o21ai_2 | A2 | 4.6519 | 3.8170 | 4.2344 |
| o21ai_2 | B1 | 4.7509 | 4.3992 | 4.5751 |
| mux2i_1 | A0 | 2.3271 | 2.0099 | 2.1685 |
| mux2i_1 | A1 | 2.4964 | 2.1448 | 2.3206 |
| mux2i_1 | S | 4.8642 | 4.4904 | 4.6773 |

The closest pair of each cell: a pair's gap is the largest of its rise, fall and mean gaps, because a swapped pin fails the check on any one of them.

| cell | closest pins | figure | gap | gap over the check's tolerance |
|---|---|---|---|---|
| nand2_4 | A, B | rise_capacitance | 2.32 % | 23 |
| nor3_1 | A, B | rise_capacitance | 5.26 % | 53 |
| a22oi_1 | A2, B1 | rise_capacitance | 1.78 % | 18 |
| o21ai_2 | A1, B1 | rise_capacitance | 5.60 % | 56 |
| mux2i_1 | A0, A1 | rise_capacitance | 6.78 % | 68 |

Cells with one input have no pair and are not listed in the second table.

## Second method

The loads of each extracted fan-out bench hang behind a 0 V source; the charge they draw over an output edge, divided by n and VDD, is set beside the Cin bench's charge from rest to rest of the same pin, side state and edge (from build/data/fanout.csv of the run of 2026-12-20 22:43 UTC). `python -m calef.checks cin-second` holds mux2i_1 A0 at FO4 to its record within 1.0 %.

| cell | pin | side state | edge | FO4 (fF) | record (fF) | difference | largest difference, FO1 to FO8 |
|---|---|---|---|---|---|---|---|
| inv_2 | A | (none) | rise | 4.7007 | 4.7009 | -0.006 % | -0.021 % |
| inv_2 | A | (none) | fall | 4.7013 | 4.7006 | +0.015 % | +0.048 % |
| nand2_4 | A | B | rise | 9.4030 | 9.4032 | -0.002 % | -0.027 % |
| nand2_4 | A | B | fall | 9.4027 | 9.4029 | -0.002 % | -0.028 % |
| nand2_4 | B | A | rise | 9.4906 | 9.4906 | -0.000 % | -0.026 % |
| nand2_4 | B | A | fall | 9.3502 | 9.3364 | +0.148 % | +0.175 % |
| nor3_1 | A | !B&!C | rise | 2.5878 | 2.5842 | +0.138 % | +0.320 % |
| nor3_1 | A | !B&!C | fall | 2.5886 | 2.6025 | -0.535 % | -0.646 % |
| nor3_1 | B | !A&!C | rise | 2.7178 | 2.7136 | +0.155 % | +0.234 % |
| nor3_1 | B | !A&!C | fall | 2.7179 | 2.7312 | -0.485 % | -0.592 % |
| nor3_1 | C | !A&!B | rise | 2.5114 | 2.5115 | -0.006 % | -0.066 % |
| nor3_1 | C | !A&!B | fall | 2.5117 | 2.4734 | +1.548 % | +1.548 % |
| a22oi_1 | A1 | A2&B1&!B2 | rise | 2.5198 | 2.5163 | +0.137 % | +0.177 % |
| a22oi_1 | A1 | A2&B1&!B2 | fall | 2.5196 | 2.5274 | -0.307 % | -0.445 % |
| a22oi_1 | A2 | A1&B1&!B2 | rise | 2.4513 | 2.4484 | +0.119 % | +0.152 % |
| a22oi_1 | A2 | A1&B1&!B2 | fall | 2.4274 | 2.4271 | +0.011 % | -0.120 % |
| a22oi_1 | B1 | A1&!A2&B2 | rise | 2.5387 | 2.5385 | +0.005 % | -0.084 % |
| a22oi_1 | B1 | A1&!A2&B2 | fall | 2.5382 | 2.5286 | +0.381 % | +0.401 % |
| a22oi_1 | B2 | A1&!A2&B1 | rise | 2.4424 | 2.4426 | -0.007 % | -0.071 % |
| a22oi_1 | B2 | A1&!A2&B1 | fall | 2.4181 | 2.4006 | +0.729 % | +0.751 % |
| o21ai_2 | A1 | !A2&B1 | rise | 5.1758 | 5.1685 | +0.141 % | +0.289 % |
| o21ai_2 | A1 | !A2&B1 | fall | 5.1075 | 5.1230 | -0.302 % | -0.463 % |
| o21ai_2 | A2 | !A1&B1 | rise | 4.6980 | 4.6990 | -0.021 % | -0.072 % |
| o21ai_2 | A2 | !A1&B1 | fall | 4.6329 | 4.6155 | +0.379 % | +0.415 % |
| o21ai_2 | B1 | A1&!A2 | rise | 4.8080 | 4.8076 | +0.007 % | -0.040 % |
| o21ai_2 | B1 | A1&!A2 | fall | 4.8073 | 4.8080 | -0.015 % | -0.067 % |
| mux2i_1 | A0 | A1&!S | rise | 2.4422 | 2.4425 | -0.013 % | -0.087 % |
| mux2i_1 | A0 | A1&!S | fall | 2.4421 | 2.4385 | +0.146 % | +0.149 % |
| mux2i_1 | A1 | A0&S | rise | 2.6426 | 2.6429 | -0.013 % | -0.079 % |
| mux2i_1 | A1 | A0&S | fall | 2.6406 | 2.6365 | +0.155 % | +0.166 % |
| mux2i_1 | S | !A0&A1 | rise | 4.9583 | 4.9525 | +0.117 % | +0.131 % |
| mux2i_1 | S | !A0&A1 | fall | 4.9320 | 4.9302 | +0.038 % | -0.068 % |
| mux2i_1 | S | A0&!A1 | rise | 4.7668 | 4.7619 | +0.105 % | +0.198 % |
| mux2i_1 | S | A0&!A1 | fall | 4.7550 | 4.7620 | -0.146 % | +0.221 % |
