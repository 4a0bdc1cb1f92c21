# Input capacitance

Made by `python -m calef report` from build/data/cin.csv of the run of 2026-12-20 04:03 UTC, sources at commit 13606dd; extracted netlists, corner tt.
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
