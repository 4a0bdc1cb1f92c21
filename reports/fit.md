# Logical-effort fits

Made by `python -m calef fit` from build/data/fanout.csv of the run of 2026-12-20 13:23 UTC, sources at commit ba40c7a; corner tt (1.8 V, 25 C).
Cells fitted: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1. The delay of each pin on bench FOn is fitted as t = tau·(g·h + p) with h = n, for the rise (tPLH), fall (tPHL) and average edges, and the inverter inv_2 A (g = 1) gives tau. The two-point method solves the line through FO1 and FO4 (the fan-out paper, Section V.B, equations 28 to 31), and the least-squares method fits it over FO1, FO2, FO4 and FO8 (Section II.E, equation 15). Each is judged at the fan-outs it holds out: FO2, FO3, FO5, FO6, FO7 and FO8 for the two-point line and FO3, FO5, FO6 and FO7 for the least-squares line. An extracted fit whose error at FO7 is past 5 % of the run is a miss, which is listed in signoff/pending as a finding and is not a gate.

Not fitted: nothing of the scope.

## Inverter

| edge | method | extracted tau (ps) | extracted p | plain tau (ps) | plain p | devices tau (ps) | devices p |
|---|---|---|---|---|---|---|---|
| rise | two-point | 21.52 | 1.039 | 19.49 | 0.866 | 19.29 | 0.993 |
| rise | least-squares | 22.59 | 0.890 | 20.03 | 0.786 | 19.94 | 0.893 |
| fall | two-point | 16.08 | 0.764 | 13.69 | 0.722 | 13.71 | 0.812 |
| fall | least-squares | 17.13 | 0.544 | 14.73 | 0.476 | 14.74 | 0.560 |
| average | two-point | 18.80 | 0.921 | 16.59 | 0.806 | 16.50 | 0.918 |
| average | least-squares | 19.86 | 0.741 | 17.38 | 0.655 | 17.34 | 0.751 |

## Effort and parasitic delay

Each pin's g and p take the inverter's tau of the same edge, netlist kind and method.

| cell | pin | edge | method | extracted g | extracted p | plain g | plain p | devices g | devices p |
|---|---|---|---|---|---|---|---|---|---|
| nand2_4 | A | rise | two-point | 1.183 | 1.369 | 1.166 | 1.088 | 1.168 | 1.288 |
| nand2_4 | A | rise | least-squares | 1.229 | 1.073 | 1.227 | 0.861 | 1.227 | 1.036 |
| nand2_4 | A | fall | two-point | 1.243 | 1.257 | 1.245 | 1.099 | 1.244 | 1.281 |
| nand2_4 | A | fall | least-squares | 1.249 | 0.969 | 1.254 | 0.766 | 1.252 | 0.941 |
| nand2_4 | A | average | two-point | 1.208 | 1.321 | 1.199 | 1.093 | 1.200 | 1.285 |
| nand2_4 | A | average | least-squares | 1.238 | 1.029 | 1.238 | 0.820 | 1.238 | 0.995 |
| nand2_4 | B | rise | two-point | 1.218 | 1.825 | 1.164 | 1.486 | 1.168 | 1.772 |
| nand2_4 | B | rise | least-squares | 1.251 | 1.531 | 1.223 | 1.241 | 1.217 | 1.516 |
| nand2_4 | B | fall | two-point | 1.176 | 1.590 | 1.159 | 1.330 | 1.164 | 1.574 |
| nand2_4 | B | fall | least-squares | 1.130 | 1.433 | 1.107 | 1.158 | 1.109 | 1.399 |
| nand2_4 | B | average | two-point | 1.200 | 1.724 | 1.162 | 1.422 | 1.166 | 1.690 |
| nand2_4 | B | average | least-squares | 1.199 | 1.489 | 1.173 | 1.206 | 1.171 | 1.466 |
| nor3_1 | A | rise | two-point | 2.837 | 5.981 | 2.544 | 4.185 | 2.551 | 5.453 |
| nor3_1 | A | rise | least-squares | 2.787 | 5.515 | 2.537 | 3.945 | 2.536 | 5.134 |
| nor3_1 | A | fall | two-point | 1.897 | 2.933 | 1.752 | 1.978 | 1.730 | 2.651 |
| nor3_1 | A | fall | least-squares | 1.869 | 2.552 | 1.660 | 1.762 | 1.648 | 2.376 |
| nor3_1 | A | average | two-point | 2.435 | 4.678 | 2.217 | 3.274 | 2.210 | 4.289 |
| nor3_1 | A | average | least-squares | 2.391 | 4.237 | 2.165 | 3.020 | 2.159 | 3.962 |
| nor3_1 | B | rise | two-point | 2.927 | 5.317 | 2.586 | 3.416 | 2.582 | 4.569 |
| nor3_1 | B | rise | least-squares | 2.911 | 4.791 | 2.577 | 3.184 | 2.569 | 4.260 |
| nor3_1 | B | fall | two-point | 1.977 | 2.729 | 1.669 | 1.897 | 1.652 | 2.514 |
| nor3_1 | B | fall | least-squares | 1.999 | 2.228 | 1.609 | 1.626 | 1.601 | 2.193 |
| nor3_1 | B | average | two-point | 2.521 | 4.211 | 2.207 | 2.789 | 2.196 | 3.715 |
| nor3_1 | B | average | least-squares | 2.517 | 3.685 | 2.167 | 2.524 | 2.158 | 3.381 |
| nor3_1 | C | rise | two-point | 2.820 | 3.534 | 2.688 | 1.776 | 2.668 | 2.699 |
| nor3_1 | C | rise | least-squares | 2.802 | 3.101 | 2.697 | 1.531 | 2.664 | 2.411 |
| nor3_1 | C | fall | two-point | 1.763 | 2.123 | 1.687 | 1.256 | 1.659 | 1.815 |
| nor3_1 | C | fall | least-squares | 1.769 | 1.724 | 1.621 | 1.030 | 1.630 | 1.484 |
| nor3_1 | C | average | two-point | 2.368 | 2.931 | 2.274 | 1.561 | 2.249 | 2.331 |
| nor3_1 | C | average | least-squares | 2.357 | 2.507 | 2.241 | 1.319 | 2.224 | 2.017 |
| a22oi_1 | A1 | rise | two-point | 2.061 | 5.895 | 1.845 | 4.158 | 1.873 | 5.499 |
| a22oi_1 | A1 | rise | least-squares | 2.010 | 5.509 | 1.868 | 3.882 | 1.869 | 5.187 |
| a22oi_1 | A1 | fall | two-point | 1.791 | 3.864 | 1.687 | 2.411 | 1.666 | 3.466 |
| a22oi_1 | A1 | fall | least-squares | 1.776 | 3.415 | 1.646 | 2.066 | 1.624 | 3.060 |
| a22oi_1 | A1 | average | two-point | 1.946 | 5.027 | 1.780 | 3.437 | 1.787 | 4.655 |
| a22oi_1 | A1 | average | least-squares | 1.909 | 4.606 | 1.774 | 3.112 | 1.765 | 4.283 |
| a22oi_1 | A2 | rise | two-point | 2.085 | 6.795 | 1.934 | 4.964 | 1.960 | 6.450 |
| a22oi_1 | A2 | rise | least-squares | 2.014 | 6.408 | 1.920 | 4.738 | 1.924 | 6.171 |
| a22oi_1 | A2 | fall | two-point | 1.593 | 3.945 | 1.513 | 2.671 | 1.506 | 3.673 |
| a22oi_1 | A2 | fall | least-squares | 1.548 | 3.589 | 1.425 | 2.449 | 1.418 | 3.385 |
| a22oi_1 | A2 | average | two-point | 1.875 | 5.576 | 1.760 | 4.017 | 1.772 | 5.297 |
| a22oi_1 | A2 | average | least-squares | 1.813 | 5.192 | 1.710 | 3.768 | 1.709 | 4.987 |
| a22oi_1 | B1 | rise | two-point | 2.097 | 4.708 | 1.902 | 3.103 | 1.900 | 4.183 |
| a22oi_1 | B1 | rise | least-squares | 2.113 | 4.210 | 1.979 | 2.718 | 1.971 | 3.738 |
| a22oi_1 | B1 | fall | two-point | 1.782 | 3.035 | 1.701 | 1.551 | 1.668 | 2.473 |
| a22oi_1 | B1 | fall | least-squares | 1.787 | 2.592 | 1.673 | 1.233 | 1.651 | 2.079 |
| a22oi_1 | B1 | average | two-point | 1.962 | 3.993 | 1.819 | 2.462 | 1.804 | 3.473 |
| a22oi_1 | B1 | average | least-squares | 1.973 | 3.512 | 1.849 | 2.088 | 1.835 | 3.033 |
| a22oi_1 | B2 | rise | two-point | 2.108 | 5.564 | 1.953 | 3.897 | 1.962 | 5.103 |
| a22oi_1 | B2 | rise | least-squares | 2.106 | 5.076 | 2.019 | 3.511 | 2.013 | 4.671 |
| a22oi_1 | B2 | fall | two-point | 1.565 | 3.247 | 1.518 | 1.944 | 1.502 | 2.839 |
| a22oi_1 | B2 | fall | least-squares | 1.518 | 2.941 | 1.438 | 1.750 | 1.426 | 2.577 |
| a22oi_1 | B2 | average | two-point | 1.876 | 4.573 | 1.773 | 3.091 | 1.771 | 4.163 |
| a22oi_1 | B2 | average | least-squares | 1.852 | 4.155 | 1.772 | 2.765 | 1.763 | 3.781 |
| o21ai_2 | A1 | rise | two-point | 2.177 | 4.261 | 1.917 | 3.288 | 1.923 | 4.078 |
| o21ai_2 | A1 | rise | least-squares | 2.138 | 3.913 | 1.917 | 3.079 | 1.914 | 3.824 |
| o21ai_2 | A1 | fall | two-point | 1.715 | 2.801 | 1.515 | 2.319 | 1.522 | 2.811 |
| o21ai_2 | A1 | fall | least-squares | 1.658 | 2.527 | 1.431 | 2.112 | 1.436 | 2.577 |
| o21ai_2 | A1 | average | two-point | 1.979 | 3.637 | 1.751 | 2.888 | 1.757 | 3.551 |
| o21ai_2 | A1 | average | least-squares | 1.931 | 3.315 | 1.711 | 2.669 | 1.711 | 3.294 |
| o21ai_2 | A2 | rise | two-point | 2.009 | 3.346 | 1.933 | 2.559 | 1.928 | 3.201 |
| o21ai_2 | A2 | rise | least-squares | 2.027 | 2.925 | 2.011 | 2.184 | 1.986 | 2.817 |
| o21ai_2 | A2 | fall | two-point | 1.545 | 2.190 | 1.561 | 1.690 | 1.556 | 2.129 |
| o21ai_2 | A2 | fall | least-squares | 1.481 | 1.986 | 1.461 | 1.543 | 1.471 | 1.922 |
| o21ai_2 | A2 | average | two-point | 1.811 | 2.851 | 1.779 | 2.201 | 1.774 | 2.755 |
| o21ai_2 | A2 | average | least-squares | 1.791 | 2.520 | 1.778 | 1.912 | 1.767 | 2.437 |
| o21ai_2 | B1 | rise | two-point | 1.233 | 1.349 | 1.161 | 1.103 | 1.173 | 1.310 |
| o21ai_2 | B1 | rise | least-squares | 1.249 | 1.113 | 1.215 | 0.888 | 1.215 | 1.090 |
| o21ai_2 | B1 | fall | two-point | 1.308 | 2.135 | 1.267 | 2.071 | 1.276 | 2.322 |
| o21ai_2 | B1 | fall | least-squares | 1.294 | 1.838 | 1.267 | 1.690 | 1.268 | 1.947 |
| o21ai_2 | B1 | average | two-point | 1.265 | 1.685 | 1.205 | 1.502 | 1.216 | 1.730 |
| o21ai_2 | B1 | average | least-squares | 1.268 | 1.425 | 1.237 | 1.228 | 1.237 | 1.454 |
| mux2i_1 | A0 | rise | two-point | 2.051 | 4.142 | 1.902 | 3.167 | 1.910 | 4.048 |
| mux2i_1 | A0 | rise | least-squares | 2.071 | 3.664 | 1.979 | 2.778 | 1.981 | 3.603 |
| mux2i_1 | A0 | fall | two-point | 1.726 | 1.953 | 1.701 | 1.531 | 1.676 | 1.970 |
| mux2i_1 | A0 | fall | least-squares | 1.712 | 1.627 | 1.672 | 1.215 | 1.654 | 1.618 |
| mux2i_1 | A0 | average | two-point | 1.912 | 3.206 | 1.819 | 2.492 | 1.813 | 3.185 |
| mux2i_1 | A0 | average | least-squares | 1.916 | 2.785 | 1.849 | 2.116 | 1.842 | 2.760 |
| mux2i_1 | A1 | rise | two-point | 2.192 | 4.240 | 1.902 | 3.165 | 1.910 | 4.061 |
| mux2i_1 | A1 | rise | least-squares | 2.215 | 3.735 | 1.979 | 2.778 | 1.981 | 3.618 |
| mux2i_1 | A1 | fall | two-point | 1.886 | 1.942 | 1.700 | 1.540 | 1.676 | 1.964 |
| mux2i_1 | A1 | fall | least-squares | 1.885 | 1.560 | 1.672 | 1.221 | 1.654 | 1.613 |
| mux2i_1 | A1 | average | two-point | 2.061 | 3.257 | 1.819 | 2.494 | 1.813 | 3.190 |
| mux2i_1 | A1 | average | least-squares | 2.072 | 2.797 | 1.849 | 2.118 | 1.842 | 2.766 |
| mux2i_1 | S{!A0&A1} | rise | two-point | 4.382 | 4.295 | 4.015 | 3.217 | 4.043 | 4.316 |
| mux2i_1 | S{!A0&A1} | rise | least-squares | 4.325 | 3.757 | 4.047 | 2.813 | 4.030 | 3.906 |
| mux2i_1 | S{!A0&A1} | fall | two-point | 3.531 | 2.772 | 3.240 | 2.377 | 3.260 | 3.055 |
| mux2i_1 | S{!A0&A1} | fall | least-squares | 3.242 | 2.742 | 2.954 | 2.322 | 2.993 | 2.915 |
| mux2i_1 | S{!A0&A1} | average | two-point | 4.018 | 3.643 | 3.695 | 2.870 | 3.718 | 3.792 |
| mux2i_1 | S{!A0&A1} | average | least-squares | 3.858 | 3.319 | 3.584 | 2.605 | 3.589 | 3.485 |
| mux2i_1 | S{A0&!A1} | rise | two-point | 3.967 | 6.454 | 3.526 | 4.869 | 3.612 | 6.061 |
| mux2i_1 | S{A0&!A1} | rise | least-squares | 3.615 | 6.542 | 3.289 | 5.075 | 3.344 | 6.222 |
| mux2i_1 | S{A0&!A1} | fall | two-point | 2.352 | 6.085 | 2.183 | 4.923 | 2.229 | 5.839 |
| mux2i_1 | S{A0&!A1} | fall | least-squares | 2.096 | 5.971 | 1.924 | 4.819 | 1.965 | 5.681 |
| mux2i_1 | S{A0&!A1} | average | two-point | 3.276 | 6.296 | 2.972 | 4.891 | 3.038 | 5.969 |
| mux2i_1 | S{A0&!A1} | average | least-squares | 2.960 | 6.296 | 2.710 | 4.966 | 2.758 | 5.992 |

## Errors at held-out fan-outs

Extracted netlists. An error is the line's delay less the run's, in % of the run; a blank is a fan-out the method calibrates on. The two-point error at FO8 sets the FO8 prediction of the fan-out paper, Section VI.A, equation 32, against the run.

| cell | pin | edge | method | FO2 (%) | FO3 (%) | FO5 (%) | FO6 (%) | FO7 (%) | FO8 (%) |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | rise | two-point | +0.3 | +0.5 | -0.7 | -1.6 | -2.6 | -3.5 |
| inv_2 | A | rise | least-squares |  | +1.6 | +1.6 | +1.0 | +0.3 |  |
| inv_2 | A | fall | two-point | +5.4 | +2.3 | -1.7 | -2.8 | -3.6 | -4.2 |
| inv_2 | A | fall | least-squares |  | +2.7 | +0.8 | +0.2 | -0.2 |  |
| inv_2 | A | average | two-point | +2.3 | +1.3 | -1.1 | -2.1 | -3.0 | -3.8 |
| inv_2 | A | average | least-squares |  | +2.0 | +1.3 | +0.7 | +0.1 |  |
| nand2_4 | A | rise | two-point | +1.6 | +1.4 | -2.0 | -3.7 | -5.1 | -6.1 |
| nand2_4 | A | rise | least-squares |  | +3.1 | +1.9 | +0.8 | +0.0 |  |
| nand2_4 | A | fall | two-point | +3.5 | +1.8 | -1.6 | -2.8 | -3.8 | -4.6 |
| nand2_4 | A | fall | least-squares |  | +2.6 | +1.2 | +0.5 | -0.1 |  |
| nand2_4 | A | average | two-point | +2.4 | +1.6 | -1.8 | -3.3 | -4.5 | -5.4 |
| nand2_4 | A | average | least-squares |  | +2.9 | +1.6 | +0.7 | -0.1 |  |
| nand2_4 | B | rise | two-point | +1.5 | +1.2 | -1.5 | -3.0 | -4.1 | -5.1 |
| nand2_4 | B | rise | least-squares |  | +2.4 | +1.7 | +0.8 | +0.0 |  |
| nand2_4 | B | fall | two-point | +0.4 | +0.4 | -0.5 | -0.9 | -1.3 | -1.6 |
| nand2_4 | B | fall | least-squares |  | +0.8 | +0.6 | +0.3 | +0.0 |  |
| nand2_4 | B | average | two-point | +1.1 | +0.8 | -1.1 | -2.1 | -3.0 | -3.7 |
| nand2_4 | B | average | least-squares |  | +1.7 | +1.2 | +0.6 | +0.0 |  |
| nor3_1 | A | rise | two-point | +0.3 | +0.3 | -0.5 | -1.1 | -1.6 | -2.0 |
| nor3_1 | A | rise | least-squares |  | +0.8 | +0.7 | +0.3 | +0.0 |  |
| nor3_1 | A | fall | two-point | +0.9 | +0.7 | -0.9 | -1.8 | -2.6 | -3.2 |
| nor3_1 | A | fall | least-squares |  | +1.5 | +1.1 | +0.5 | +0.0 |  |
| nor3_1 | A | average | two-point | +0.5 | +0.5 | -0.7 | -1.3 | -1.9 | -2.4 |
| nor3_1 | A | average | least-squares |  | +1.0 | +0.8 | +0.4 | +0.0 |  |
| nor3_1 | B | rise | two-point | +0.7 | +0.6 | -0.8 | -1.5 | -2.2 | -2.8 |
| nor3_1 | B | rise | least-squares |  | +1.3 | +1.0 | +0.5 | +0.1 |  |
| nor3_1 | B | fall | two-point | +1.8 | +1.4 | -1.6 | -3.1 | -4.2 | -5.0 |
| nor3_1 | B | fall | least-squares |  | +2.5 | +1.5 | +0.6 | -0.1 |  |
| nor3_1 | B | average | two-point | +1.0 | +0.9 | -1.0 | -2.0 | -2.9 | -3.6 |
| nor3_1 | B | average | least-squares |  | +1.7 | +1.2 | +0.6 | +0.0 |  |
| nor3_1 | C | rise | two-point | +1.0 | +0.7 | -0.7 | -1.4 | -2.2 | -2.9 |
| nor3_1 | C | rise | least-squares |  | +1.4 | +1.1 | +0.7 | +0.2 |  |
| nor3_1 | C | fall | two-point | +1.8 | +1.4 | -1.8 | -3.2 | -4.1 | -4.6 |
| nor3_1 | C | fall | least-squares |  | +2.5 | +1.2 | +0.2 | -0.3 |  |
| nor3_1 | C | average | two-point | +1.2 | +0.9 | -1.0 | -2.0 | -2.8 | -3.5 |
| nor3_1 | C | average | least-squares |  | +1.7 | +1.1 | +0.6 | +0.0 |  |
| a22oi_1 | A1 | rise | two-point | +0.5 | +0.3 | -0.3 | -0.7 | -1.0 | -1.3 |
| a22oi_1 | A1 | rise | least-squares |  | +0.5 | +0.4 | +0.3 | +0.1 |  |
| a22oi_1 | A1 | fall | two-point | +0.7 | +0.6 | -0.8 | -1.8 | -2.7 | -3.5 |
| a22oi_1 | A1 | fall | least-squares |  | +1.4 | +1.3 | +0.8 | +0.2 |  |
| a22oi_1 | A1 | average | two-point | +0.5 | +0.4 | -0.5 | -1.1 | -1.7 | -2.2 |
| a22oi_1 | A1 | average | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| a22oi_1 | A2 | rise | two-point | +0.3 | +0.2 | -0.2 | -0.3 | -0.5 | -0.7 |
| a22oi_1 | A2 | rise | least-squares |  | +0.3 | +0.2 | +0.2 | +0.1 |  |
| a22oi_1 | A2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.0 | -1.6 | -2.2 |
| a22oi_1 | A2 | fall | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| a22oi_1 | A2 | average | two-point | +0.3 | +0.2 | -0.3 | -0.6 | -0.9 | -1.2 |
| a22oi_1 | A2 | average | least-squares |  | +0.5 | +0.5 | +0.3 | +0.1 |  |
| a22oi_1 | B1 | rise | two-point | +1.3 | +1.1 | -1.1 | -2.0 | -2.8 | -3.4 |
| a22oi_1 | B1 | rise | least-squares |  | +1.7 | +1.0 | +0.4 | +0.0 |  |
| a22oi_1 | B1 | fall | two-point | +1.0 | +0.7 | -1.1 | -2.3 | -3.4 | -4.4 |
| a22oi_1 | B1 | fall | least-squares |  | +1.9 | +1.7 | +0.9 | +0.2 |  |
| a22oi_1 | B1 | average | two-point | +1.2 | +0.9 | -1.1 | -2.1 | -3.0 | -3.8 |
| a22oi_1 | B1 | average | least-squares |  | +1.8 | +1.2 | +0.6 | +0.0 |  |
| a22oi_1 | B2 | rise | two-point | +0.8 | +0.7 | -0.8 | -1.5 | -2.2 | -2.8 |
| a22oi_1 | B2 | rise | least-squares |  | +1.2 | +0.9 | +0.5 | +0.0 |  |
| a22oi_1 | B2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.1 | -1.6 | -2.1 |
| a22oi_1 | B2 | fall | least-squares |  | +0.8 | +0.8 | +0.4 | +0.1 |  |
| a22oi_1 | B2 | average | two-point | +0.7 | +0.6 | -0.7 | -1.4 | -2.0 | -2.6 |
| a22oi_1 | B2 | average | least-squares |  | +1.1 | +0.8 | +0.5 | +0.1 |  |
| o21ai_2 | A1 | rise | two-point | +0.6 | +0.5 | -0.5 | -1.1 | -1.5 | -2.0 |
| o21ai_2 | A1 | rise | least-squares |  | +0.9 | +0.6 | +0.3 | +0.0 |  |
| o21ai_2 | A1 | fall | two-point | +0.2 | +0.3 | -0.5 | -1.0 | -1.6 | -2.0 |
| o21ai_2 | A1 | fall | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| o21ai_2 | A1 | average | two-point | +0.4 | +0.4 | -0.5 | -1.1 | -1.6 | -2.0 |
| o21ai_2 | A1 | average | least-squares |  | +0.9 | +0.7 | +0.4 | +0.1 |  |
| o21ai_2 | A2 | rise | two-point | +1.3 | +1.0 | -1.2 | -2.2 | -3.0 | -3.8 |
| o21ai_2 | A2 | rise | least-squares |  | +1.9 | +1.1 | +0.6 | +0.1 |  |
| o21ai_2 | A2 | fall | two-point | +0.4 | +0.4 | -0.5 | -1.0 | -1.3 | -1.4 |
| o21ai_2 | A2 | fall | least-squares |  | +0.7 | +0.3 | +0.0 | -0.1 |  |
| o21ai_2 | A2 | average | two-point | +1.0 | +0.8 | -0.9 | -1.7 | -2.4 | -2.9 |
| o21ai_2 | A2 | average | least-squares |  | +1.5 | +0.9 | +0.4 | +0.0 |  |
| o21ai_2 | B1 | rise | two-point | +1.7 | +1.3 | -1.2 | -2.3 | -3.4 | -4.2 |
| o21ai_2 | B1 | rise | least-squares |  | +2.3 | +1.5 | +0.8 | +0.1 |  |
| o21ai_2 | B1 | fall | two-point | +2.0 | +1.1 | -1.1 | -2.0 | -2.8 | -3.4 |
| o21ai_2 | B1 | fall | least-squares |  | +1.6 | +0.9 | +0.4 | +0.0 |  |
| o21ai_2 | B1 | average | two-point | +1.8 | +1.2 | -1.1 | -2.2 | -3.1 | -3.8 |
| o21ai_2 | B1 | average | least-squares |  | +2.0 | +1.2 | +0.6 | +0.1 |  |
| mux2i_1 | A0 | rise | two-point | +1.5 | +1.2 | -1.3 | -2.3 | -3.1 | -3.7 |
| mux2i_1 | A0 | rise | least-squares |  | +1.9 | +0.9 | +0.3 | -0.1 |  |
| mux2i_1 | A0 | fall | two-point | +0.9 | +0.7 | -1.1 | -2.2 | -3.2 | -3.9 |
| mux2i_1 | A0 | fall | least-squares |  | +1.8 | +1.5 | +0.8 | +0.1 |  |
| mux2i_1 | A0 | average | two-point | +1.3 | +1.0 | -1.2 | -2.3 | -3.1 | -3.8 |
| mux2i_1 | A0 | average | least-squares |  | +1.9 | +1.1 | +0.5 | +0.0 |  |
| mux2i_1 | A1 | rise | two-point | +1.6 | +1.3 | -1.3 | -2.3 | -3.1 | -3.7 |
| mux2i_1 | A1 | rise | least-squares |  | +2.0 | +0.9 | +0.4 | -0.1 |  |
| mux2i_1 | A1 | fall | two-point | +1.4 | +1.0 | -1.3 | -2.6 | -3.7 | -4.5 |
| mux2i_1 | A1 | fall | least-squares |  | +2.2 | +1.6 | +0.8 | +0.0 |  |
| mux2i_1 | A1 | average | two-point | +1.6 | +1.2 | -1.3 | -2.4 | -3.3 | -4.0 |
| mux2i_1 | A1 | average | least-squares |  | +2.1 | +1.2 | +0.5 | +0.0 |  |
| mux2i_1 | S{!A0&A1} | rise | two-point | +0.7 | +0.4 | -0.5 | -1.2 | -1.9 | -2.5 |
| mux2i_1 | S{!A0&A1} | rise | least-squares |  | +1.1 | +1.1 | +0.7 | +0.2 |  |
| mux2i_1 | S{!A0&A1} | fall | two-point | +0.2 | +0.1 | +0.2 | +0.6 | +1.1 | +1.7 |
| mux2i_1 | S{!A0&A1} | fall | least-squares |  | -0.5 | -0.9 | -0.7 | -0.3 |  |
| mux2i_1 | S{!A0&A1} | average | two-point | +0.5 | +0.3 | -0.3 | -0.5 | -0.8 | -1.0 |
| mux2i_1 | S{!A0&A1} | average | least-squares |  | +0.5 | +0.4 | +0.2 | +0.0 |  |
| mux2i_1 | S{A0&!A1} | rise | two-point | -1.0 | -0.7 | +0.8 | +1.6 | +2.3 | +3.0 |
| mux2i_1 | S{A0&!A1} | rise | least-squares |  | -1.3 | -1.0 | -0.5 | -0.1 |  |
| mux2i_1 | S{A0&!A1} | fall | two-point | -0.8 | -0.6 | +0.7 | +1.6 | +2.4 | +3.2 |
| mux2i_1 | S{A0&!A1} | fall | least-squares |  | -1.2 | -1.1 | -0.7 | -0.2 |  |
| mux2i_1 | S{A0&!A1} | average | two-point | -1.0 | -0.7 | +0.8 | +1.6 | +2.3 | +3.1 |
| mux2i_1 | S{A0&!A1} | average | least-squares |  | -1.3 | -1.0 | -0.6 | -0.1 |  |

The worst held-out error of each cell, largest in magnitude over its pins, edges and methods:

| cell | fit | fan-out | error |
|---|---|---|---|
| inv_2 | A, fall, two-point | FO2 | +5.4 % |
| nand2_4 | A, rise, two-point | FO8 | -6.1 % |
| nor3_1 | B, fall, two-point | FO8 | -5.0 % |
| a22oi_1 | B1, fall, two-point | FO8 | -4.4 % |
| o21ai_2 | B1, rise, two-point | FO8 | -4.2 % |
| mux2i_1 | A1, fall, two-point | FO8 | -4.5 % |

## Misses

Extracted fits whose error at FO7 is past 5 %. Each stands in signoff/pending as fit:CELL.PIN.EDGE.METHOD, a finding and not a gate.

| pending row | error at FO7 |
|---|---|
| fit:nand2_4.A.rise.two-point | -5.1 % |

## Figures

Both figures were written by `python -m calef fit` with the run named above (build/data/fanout.csv of 2026-12-20 13:23 UTC, commit ba40c7a).

![held-out errors](fit_errors.png)

The held-out errors of every extracted fit, in % of the run, as one histogram for each method.

![delay lines](fit_lines.png)

The average delay of each pin on the extracted netlist against h = n: the runs FO1 to FO8 as points, with the two-point and least-squares lines of the average edge.
