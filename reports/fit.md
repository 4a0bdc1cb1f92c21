# Logical-effort fits

Made by `python -m calef fit` from build/data/fanout.csv of the run of 2026-12-20 22:43 UTC, sources at commit 75a51ff; corner tt (1.8 V, 25 C).
Cells fitted: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1. The delay of each pin on bench FOn is fitted as t = tau·(g·h + p) with h = n, for the rise (tPLH), fall (tPHL) and average edges, and the inverter inv_2 A (g = 1) gives tau. The two-point method solves the line through FO1 and FO4 (the fan-out paper, Section V.B, equations 28 to 31), and the least-squares method fits it over FO1, FO2, FO4 and FO8 (Section II.E, equation 15). Each is judged at the fan-outs it holds out: FO2, FO3, FO5, FO6, FO7 and FO8 for the two-point line and FO3, FO5, FO6 and FO7 for the least-squares line. An extracted fit whose error at FO7 is past 5 % of the run is a miss, which is listed in signoff/pending as a finding and is not a gate.

Not fitted: nothing of the scope.

## Inverter

| edge | method | extracted tau (ps) | extracted p | plain tau (ps) | plain p | devices tau (ps) | devices p |
|---|---|---|---|---|---|---|---|
| rise | two-point | 21.52 | 1.039 | 19.48 | 0.867 | 19.30 | 0.992 |
| rise | least-squares | 22.59 | 0.890 | 20.03 | 0.786 | 19.94 | 0.892 |
| fall | two-point | 16.08 | 0.764 | 13.69 | 0.722 | 13.70 | 0.812 |
| fall | least-squares | 17.13 | 0.544 | 14.73 | 0.476 | 14.74 | 0.560 |
| average | two-point | 18.80 | 0.921 | 16.59 | 0.807 | 16.50 | 0.917 |
| average | least-squares | 19.86 | 0.741 | 17.38 | 0.655 | 17.34 | 0.751 |

## Effort and parasitic delay

Each pin's g and p take the inverter's tau of the same edge, netlist kind and method.

| cell | pin | edge | method | extracted g | extracted p | plain g | plain p | devices g | devices p |
|---|---|---|---|---|---|---|---|---|---|
| nand2_4 | A | rise | two-point | 1.183 | 1.369 | 1.166 | 1.088 | 1.168 | 1.287 |
| nand2_4 | A | rise | least-squares | 1.229 | 1.073 | 1.227 | 0.860 | 1.227 | 1.035 |
| nand2_4 | A | fall | two-point | 1.243 | 1.257 | 1.245 | 1.099 | 1.244 | 1.280 |
| nand2_4 | A | fall | least-squares | 1.249 | 0.969 | 1.254 | 0.766 | 1.252 | 0.941 |
| nand2_4 | A | average | two-point | 1.208 | 1.321 | 1.199 | 1.093 | 1.199 | 1.284 |
| nand2_4 | A | average | least-squares | 1.238 | 1.028 | 1.238 | 0.820 | 1.238 | 0.995 |
| nand2_4 | B | rise | two-point | 1.218 | 1.824 | 1.165 | 1.486 | 1.167 | 1.772 |
| nand2_4 | B | rise | least-squares | 1.251 | 1.531 | 1.222 | 1.241 | 1.217 | 1.516 |
| nand2_4 | B | fall | two-point | 1.177 | 1.589 | 1.160 | 1.328 | 1.165 | 1.571 |
| nand2_4 | B | fall | least-squares | 1.130 | 1.433 | 1.107 | 1.156 | 1.109 | 1.396 |
| nand2_4 | B | average | two-point | 1.200 | 1.724 | 1.163 | 1.421 | 1.166 | 1.688 |
| nand2_4 | B | average | least-squares | 1.199 | 1.489 | 1.173 | 1.205 | 1.171 | 1.465 |
| nor3_1 | A | rise | two-point | 2.837 | 5.982 | 2.547 | 4.175 | 2.551 | 5.447 |
| nor3_1 | A | rise | least-squares | 2.787 | 5.515 | 2.538 | 3.938 | 2.537 | 5.128 |
| nor3_1 | A | fall | two-point | 1.898 | 2.930 | 1.751 | 1.982 | 1.730 | 2.651 |
| nor3_1 | A | fall | least-squares | 1.869 | 2.552 | 1.659 | 1.767 | 1.648 | 2.377 |
| nor3_1 | A | average | two-point | 2.436 | 4.677 | 2.219 | 3.270 | 2.210 | 4.286 |
| nor3_1 | A | average | least-squares | 2.391 | 4.237 | 2.165 | 3.018 | 2.159 | 3.959 |
| nor3_1 | B | rise | two-point | 2.927 | 5.317 | 2.588 | 3.408 | 2.580 | 4.570 |
| nor3_1 | B | rise | least-squares | 2.911 | 4.790 | 2.577 | 3.178 | 2.569 | 4.258 |
| nor3_1 | B | fall | two-point | 1.978 | 2.725 | 1.668 | 1.901 | 1.649 | 2.524 |
| nor3_1 | B | fall | least-squares | 1.999 | 2.227 | 1.609 | 1.629 | 1.600 | 2.198 |
| nor3_1 | B | average | two-point | 2.522 | 4.209 | 2.208 | 2.786 | 2.193 | 3.721 |
| nor3_1 | B | average | least-squares | 2.518 | 3.684 | 2.167 | 2.522 | 2.157 | 3.382 |
| nor3_1 | C | rise | two-point | 2.820 | 3.534 | 2.689 | 1.773 | 2.667 | 2.697 |
| nor3_1 | C | rise | least-squares | 2.803 | 3.100 | 2.697 | 1.530 | 2.664 | 2.409 |
| nor3_1 | C | fall | two-point | 1.763 | 2.121 | 1.685 | 1.258 | 1.659 | 1.815 |
| nor3_1 | C | fall | least-squares | 1.770 | 1.723 | 1.620 | 1.032 | 1.630 | 1.483 |
| nor3_1 | C | average | two-point | 2.368 | 2.929 | 2.275 | 1.560 | 2.248 | 2.331 |
| nor3_1 | C | average | least-squares | 2.357 | 2.506 | 2.241 | 1.319 | 2.224 | 2.015 |
| a22oi_1 | A1 | rise | two-point | 2.061 | 5.895 | 1.844 | 4.162 | 1.873 | 5.498 |
| a22oi_1 | A1 | rise | least-squares | 2.010 | 5.508 | 1.868 | 3.883 | 1.869 | 5.186 |
| a22oi_1 | A1 | fall | two-point | 1.791 | 3.863 | 1.687 | 2.408 | 1.666 | 3.466 |
| a22oi_1 | A1 | fall | least-squares | 1.776 | 3.415 | 1.646 | 2.065 | 1.623 | 3.059 |
| a22oi_1 | A1 | average | two-point | 1.945 | 5.026 | 1.780 | 3.438 | 1.787 | 4.654 |
| a22oi_1 | A1 | average | least-squares | 1.909 | 4.605 | 1.774 | 3.112 | 1.765 | 4.282 |
| a22oi_1 | A2 | rise | two-point | 2.085 | 6.795 | 1.934 | 4.966 | 1.959 | 6.450 |
| a22oi_1 | A2 | rise | least-squares | 2.014 | 6.408 | 1.920 | 4.739 | 1.924 | 6.171 |
| a22oi_1 | A2 | fall | two-point | 1.593 | 3.944 | 1.513 | 2.668 | 1.507 | 3.668 |
| a22oi_1 | A2 | fall | least-squares | 1.548 | 3.589 | 1.424 | 2.446 | 1.417 | 3.381 |
| a22oi_1 | A2 | average | two-point | 1.875 | 5.576 | 1.760 | 4.017 | 1.771 | 5.295 |
| a22oi_1 | A2 | average | least-squares | 1.813 | 5.192 | 1.710 | 3.767 | 1.709 | 4.985 |
| a22oi_1 | B1 | rise | two-point | 2.097 | 4.709 | 1.902 | 3.106 | 1.901 | 4.180 |
| a22oi_1 | B1 | rise | least-squares | 2.113 | 4.210 | 1.979 | 2.718 | 1.971 | 3.737 |
| a22oi_1 | B1 | fall | two-point | 1.782 | 3.035 | 1.702 | 1.547 | 1.669 | 2.471 |
| a22oi_1 | B1 | fall | least-squares | 1.787 | 2.592 | 1.673 | 1.230 | 1.651 | 2.078 |
| a22oi_1 | B1 | average | two-point | 1.962 | 3.993 | 1.819 | 2.463 | 1.804 | 3.470 |
| a22oi_1 | B1 | average | least-squares | 1.973 | 3.512 | 1.849 | 2.087 | 1.835 | 3.032 |
| a22oi_1 | B2 | rise | two-point | 2.108 | 5.566 | 1.953 | 3.899 | 1.961 | 5.105 |
| a22oi_1 | B2 | rise | least-squares | 2.105 | 5.077 | 2.019 | 3.511 | 2.012 | 4.673 |
| a22oi_1 | B2 | fall | two-point | 1.566 | 3.246 | 1.520 | 1.934 | 1.503 | 2.834 |
| a22oi_1 | B2 | fall | least-squares | 1.518 | 2.940 | 1.439 | 1.744 | 1.426 | 2.574 |
| a22oi_1 | B2 | average | two-point | 1.876 | 4.574 | 1.774 | 3.088 | 1.771 | 4.162 |
| a22oi_1 | B2 | average | least-squares | 1.852 | 4.155 | 1.773 | 2.762 | 1.763 | 3.781 |
| o21ai_2 | A1 | rise | two-point | 2.177 | 4.260 | 1.918 | 3.286 | 1.923 | 4.076 |
| o21ai_2 | A1 | rise | least-squares | 2.138 | 3.912 | 1.917 | 3.078 | 1.914 | 3.823 |
| o21ai_2 | A1 | fall | two-point | 1.715 | 2.801 | 1.515 | 2.315 | 1.522 | 2.806 |
| o21ai_2 | A1 | fall | least-squares | 1.657 | 2.527 | 1.431 | 2.108 | 1.435 | 2.572 |
| o21ai_2 | A1 | average | two-point | 1.979 | 3.636 | 1.752 | 2.885 | 1.756 | 3.548 |
| o21ai_2 | A1 | average | least-squares | 1.931 | 3.315 | 1.711 | 2.667 | 1.711 | 3.291 |
| o21ai_2 | A2 | rise | two-point | 2.009 | 3.346 | 1.933 | 2.559 | 1.928 | 3.198 |
| o21ai_2 | A2 | rise | least-squares | 2.027 | 2.925 | 2.012 | 2.183 | 1.986 | 2.816 |
| o21ai_2 | A2 | fall | two-point | 1.545 | 2.189 | 1.561 | 1.687 | 1.556 | 2.126 |
| o21ai_2 | A2 | fall | least-squares | 1.481 | 1.986 | 1.461 | 1.542 | 1.471 | 1.920 |
| o21ai_2 | A2 | average | two-point | 1.811 | 2.851 | 1.780 | 2.199 | 1.774 | 2.753 |
| o21ai_2 | A2 | average | least-squares | 1.791 | 2.520 | 1.778 | 1.911 | 1.767 | 2.435 |
| o21ai_2 | B1 | rise | two-point | 1.233 | 1.348 | 1.161 | 1.102 | 1.172 | 1.309 |
| o21ai_2 | B1 | rise | least-squares | 1.249 | 1.112 | 1.215 | 0.888 | 1.215 | 1.090 |
| o21ai_2 | B1 | fall | two-point | 1.308 | 2.134 | 1.267 | 2.071 | 1.276 | 2.322 |
| o21ai_2 | B1 | fall | least-squares | 1.294 | 1.838 | 1.267 | 1.690 | 1.268 | 1.946 |
| o21ai_2 | B1 | average | two-point | 1.265 | 1.684 | 1.205 | 1.502 | 1.215 | 1.730 |
| o21ai_2 | B1 | average | least-squares | 1.268 | 1.425 | 1.237 | 1.228 | 1.237 | 1.454 |
| mux2i_1 | A0 | rise | two-point | 2.051 | 4.141 | 1.903 | 3.165 | 1.910 | 4.047 |
| mux2i_1 | A0 | rise | least-squares | 2.071 | 3.664 | 1.979 | 2.777 | 1.981 | 3.604 |
| mux2i_1 | A0 | fall | two-point | 1.726 | 1.955 | 1.701 | 1.531 | 1.677 | 1.966 |
| mux2i_1 | A0 | fall | least-squares | 1.712 | 1.628 | 1.673 | 1.215 | 1.654 | 1.616 |
| mux2i_1 | A0 | average | two-point | 1.912 | 3.206 | 1.820 | 2.491 | 1.813 | 3.183 |
| mux2i_1 | A0 | average | least-squares | 1.916 | 2.786 | 1.849 | 2.115 | 1.842 | 2.759 |
| mux2i_1 | A1 | rise | two-point | 2.192 | 4.240 | 1.903 | 3.165 | 1.910 | 4.061 |
| mux2i_1 | A1 | rise | least-squares | 2.215 | 3.734 | 1.979 | 2.777 | 1.981 | 3.618 |
| mux2i_1 | A1 | fall | two-point | 1.886 | 1.941 | 1.701 | 1.534 | 1.676 | 1.962 |
| mux2i_1 | A1 | fall | least-squares | 1.885 | 1.560 | 1.673 | 1.217 | 1.654 | 1.611 |
| mux2i_1 | A1 | average | two-point | 2.061 | 3.257 | 1.820 | 2.492 | 1.813 | 3.190 |
| mux2i_1 | A1 | average | least-squares | 2.072 | 2.796 | 1.849 | 2.116 | 1.842 | 2.765 |
| mux2i_1 | S{!A0&A1} | rise | two-point | 4.382 | 4.296 | 4.016 | 3.216 | 4.042 | 4.314 |
| mux2i_1 | S{!A0&A1} | rise | least-squares | 4.325 | 3.757 | 4.047 | 2.810 | 4.030 | 3.904 |
| mux2i_1 | S{!A0&A1} | fall | two-point | 3.531 | 2.769 | 3.240 | 2.375 | 3.259 | 3.058 |
| mux2i_1 | S{!A0&A1} | fall | least-squares | 3.242 | 2.741 | 2.954 | 2.320 | 2.993 | 2.915 |
| mux2i_1 | S{!A0&A1} | average | two-point | 4.018 | 3.643 | 3.696 | 2.869 | 3.717 | 3.792 |
| mux2i_1 | S{!A0&A1} | average | least-squares | 3.858 | 3.319 | 3.584 | 2.602 | 3.589 | 3.484 |
| mux2i_1 | S{A0&!A1} | rise | two-point | 3.967 | 6.454 | 3.529 | 4.859 | 3.612 | 6.054 |
| mux2i_1 | S{A0&!A1} | rise | least-squares | 3.615 | 6.542 | 3.289 | 5.068 | 3.344 | 6.215 |
| mux2i_1 | S{A0&!A1} | fall | two-point | 2.352 | 6.083 | 2.187 | 4.900 | 2.231 | 5.827 |
| mux2i_1 | S{A0&!A1} | fall | least-squares | 2.096 | 5.971 | 1.926 | 4.804 | 1.965 | 5.672 |
| mux2i_1 | S{A0&!A1} | average | two-point | 3.277 | 6.295 | 2.975 | 4.876 | 3.038 | 5.960 |
| mux2i_1 | S{A0&!A1} | average | least-squares | 2.960 | 6.295 | 2.711 | 4.956 | 2.758 | 5.984 |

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
| nand2_4 | B | rise | two-point | +1.5 | +1.2 | -1.5 | -2.9 | -4.1 | -5.1 |
| nand2_4 | B | rise | least-squares |  | +2.4 | +1.7 | +0.8 | +0.0 |  |
| nand2_4 | B | fall | two-point | +0.4 | +0.3 | -0.5 | -0.9 | -1.3 | -1.6 |
| nand2_4 | B | fall | least-squares |  | +0.7 | +0.5 | +0.3 | +0.0 |  |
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
| nor3_1 | B | fall | two-point | +1.8 | +1.3 | -1.6 | -3.1 | -4.2 | -5.0 |
| nor3_1 | B | fall | least-squares |  | +2.5 | +1.5 | +0.6 | -0.1 |  |
| nor3_1 | B | average | two-point | +1.0 | +0.8 | -1.0 | -2.0 | -2.8 | -3.5 |
| nor3_1 | B | average | least-squares |  | +1.7 | +1.2 | +0.6 | +0.0 |  |
| nor3_1 | C | rise | two-point | +1.0 | +0.7 | -0.7 | -1.4 | -2.2 | -2.9 |
| nor3_1 | C | rise | least-squares |  | +1.4 | +1.1 | +0.7 | +0.2 |  |
| nor3_1 | C | fall | two-point | +1.7 | +1.5 | -1.7 | -3.2 | -4.1 | -4.6 |
| nor3_1 | C | fall | least-squares |  | +2.6 | +1.2 | +0.2 | -0.3 |  |
| nor3_1 | C | average | two-point | +1.2 | +0.9 | -1.0 | -2.0 | -2.8 | -3.5 |
| nor3_1 | C | average | least-squares |  | +1.7 | +1.1 | +0.6 | +0.0 |  |
| a22oi_1 | A1 | rise | two-point | +0.4 | +0.2 | -0.3 | -0.7 | -1.0 | -1.4 |
| a22oi_1 | A1 | rise | least-squares |  | +0.5 | +0.4 | +0.3 | +0.1 |  |
| a22oi_1 | A1 | fall | two-point | +0.7 | +0.6 | -0.8 | -1.8 | -2.7 | -3.5 |
| a22oi_1 | A1 | fall | least-squares |  | +1.4 | +1.3 | +0.8 | +0.2 |  |
| a22oi_1 | A1 | average | two-point | +0.5 | +0.4 | -0.5 | -1.1 | -1.7 | -2.2 |
| a22oi_1 | A1 | average | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| a22oi_1 | A2 | rise | two-point | +0.3 | +0.2 | -0.2 | -0.3 | -0.5 | -0.8 |
| a22oi_1 | A2 | rise | least-squares |  | +0.3 | +0.2 | +0.2 | +0.1 |  |
| a22oi_1 | A2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.0 | -1.6 | -2.2 |
| a22oi_1 | A2 | fall | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| a22oi_1 | A2 | average | two-point | +0.3 | +0.2 | -0.3 | -0.6 | -0.9 | -1.2 |
| a22oi_1 | A2 | average | least-squares |  | +0.5 | +0.5 | +0.3 | +0.1 |  |
| a22oi_1 | B1 | rise | two-point | +1.3 | +1.1 | -1.1 | -2.0 | -2.8 | -3.5 |
| a22oi_1 | B1 | rise | least-squares |  | +1.7 | +1.0 | +0.4 | +0.0 |  |
| a22oi_1 | B1 | fall | two-point | +1.0 | +0.8 | -1.1 | -2.3 | -3.4 | -4.4 |
| a22oi_1 | B1 | fall | least-squares |  | +1.9 | +1.7 | +0.9 | +0.2 |  |
| a22oi_1 | B1 | average | two-point | +1.2 | +0.9 | -1.1 | -2.1 | -3.0 | -3.8 |
| a22oi_1 | B1 | average | least-squares |  | +1.8 | +1.2 | +0.6 | +0.0 |  |
| a22oi_1 | B2 | rise | two-point | +0.9 | +0.7 | -0.8 | -1.5 | -2.2 | -2.8 |
| a22oi_1 | B2 | rise | least-squares |  | +1.3 | +0.9 | +0.5 | +0.0 |  |
| a22oi_1 | B2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.1 | -1.6 | -2.1 |
| a22oi_1 | B2 | fall | least-squares |  | +0.8 | +0.8 | +0.4 | +0.1 |  |
| a22oi_1 | B2 | average | two-point | +0.7 | +0.6 | -0.7 | -1.4 | -2.0 | -2.6 |
| a22oi_1 | B2 | average | least-squares |  | +1.1 | +0.8 | +0.5 | +0.0 |  |
| o21ai_2 | A1 | rise | two-point | +0.6 | +0.5 | -0.5 | -1.1 | -1.5 | -1.9 |
| o21ai_2 | A1 | rise | least-squares |  | +0.9 | +0.6 | +0.3 | +0.0 |  |
| o21ai_2 | A1 | fall | two-point | +0.2 | +0.3 | -0.5 | -1.0 | -1.6 | -2.0 |
| o21ai_2 | A1 | fall | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| o21ai_2 | A1 | average | two-point | +0.4 | +0.4 | -0.5 | -1.1 | -1.5 | -2.0 |
| o21ai_2 | A1 | average | least-squares |  | +0.9 | +0.7 | +0.4 | +0.0 |  |
| o21ai_2 | A2 | rise | two-point | +1.3 | +1.0 | -1.2 | -2.2 | -3.0 | -3.8 |
| o21ai_2 | A2 | rise | least-squares |  | +1.9 | +1.1 | +0.6 | +0.1 |  |
| o21ai_2 | A2 | fall | two-point | +0.4 | +0.4 | -0.5 | -1.0 | -1.3 | -1.4 |
| o21ai_2 | A2 | fall | least-squares |  | +0.7 | +0.3 | +0.1 | -0.1 |  |
| o21ai_2 | A2 | average | two-point | +1.0 | +0.8 | -0.9 | -1.7 | -2.4 | -2.9 |
| o21ai_2 | A2 | average | least-squares |  | +1.5 | +0.9 | +0.4 | +0.0 |  |
| o21ai_2 | B1 | rise | two-point | +1.6 | +1.3 | -1.2 | -2.3 | -3.3 | -4.2 |
| o21ai_2 | B1 | rise | least-squares |  | +2.3 | +1.5 | +0.8 | +0.1 |  |
| o21ai_2 | B1 | fall | two-point | +2.0 | +1.1 | -1.1 | -2.0 | -2.8 | -3.4 |
| o21ai_2 | B1 | fall | least-squares |  | +1.6 | +0.9 | +0.4 | -0.1 |  |
| o21ai_2 | B1 | average | two-point | +1.8 | +1.2 | -1.1 | -2.2 | -3.1 | -3.8 |
| o21ai_2 | B1 | average | least-squares |  | +2.0 | +1.2 | +0.6 | +0.1 |  |
| mux2i_1 | A0 | rise | two-point | +1.5 | +1.2 | -1.3 | -2.3 | -3.0 | -3.6 |
| mux2i_1 | A0 | rise | least-squares |  | +1.9 | +0.9 | +0.3 | -0.1 |  |
| mux2i_1 | A0 | fall | two-point | +0.9 | +0.7 | -1.1 | -2.2 | -3.2 | -3.9 |
| mux2i_1 | A0 | fall | least-squares |  | +1.8 | +1.5 | +0.8 | +0.1 |  |
| mux2i_1 | A0 | average | two-point | +1.3 | +1.0 | -1.2 | -2.2 | -3.1 | -3.8 |
| mux2i_1 | A0 | average | least-squares |  | +1.8 | +1.1 | +0.5 | +0.0 |  |
| mux2i_1 | A1 | rise | two-point | +1.6 | +1.3 | -1.3 | -2.3 | -3.1 | -3.7 |
| mux2i_1 | A1 | rise | least-squares |  | +2.0 | +0.9 | +0.4 | -0.1 |  |
| mux2i_1 | A1 | fall | two-point | +1.4 | +1.0 | -1.3 | -2.6 | -3.7 | -4.5 |
| mux2i_1 | A1 | fall | least-squares |  | +2.2 | +1.6 | +0.8 | +0.0 |  |
| mux2i_1 | A1 | average | two-point | +1.5 | +1.2 | -1.3 | -2.4 | -3.3 | -4.0 |
| mux2i_1 | A1 | average | least-squares |  | +2.1 | +1.2 | +0.5 | +0.0 |  |
| mux2i_1 | S{!A0&A1} | rise | two-point | +0.7 | +0.4 | -0.5 | -1.2 | -1.9 | -2.5 |
| mux2i_1 | S{!A0&A1} | rise | least-squares |  | +1.1 | +1.1 | +0.7 | +0.2 |  |
| mux2i_1 | S{!A0&A1} | fall | two-point | +0.2 | +0.1 | +0.2 | +0.6 | +1.1 | +1.7 |
| mux2i_1 | S{!A0&A1} | fall | least-squares |  | -0.5 | -0.9 | -0.7 | -0.3 |  |
| mux2i_1 | S{!A0&A1} | average | two-point | +0.5 | +0.3 | -0.3 | -0.5 | -0.8 | -1.0 |
| mux2i_1 | S{!A0&A1} | average | least-squares |  | +0.5 | +0.4 | +0.2 | +0.0 |  |
| mux2i_1 | S{A0&!A1} | rise | two-point | -1.0 | -0.7 | +0.8 | +1.6 | +2.3 | +3.0 |
| mux2i_1 | S{A0&!A1} | rise | least-squares |  | -1.3 | -1.0 | -0.5 | -0.1 |  |
| mux2i_1 | S{A0&!A1} | fall | two-point | -0.8 | -0.6 | +0.8 | +1.6 | +2.4 | +3.2 |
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

Both figures were written by `python -m calef fit` with the run named above (build/data/fanout.csv of 2026-12-20 22:43 UTC, commit 75a51ff).

![held-out errors](fit_errors.png)

The held-out errors of every extracted fit, in % of the run, as one histogram for each method.

![delay lines](fit_lines.png)

The average delay of each pin on the extracted netlist against h = n: the runs FO1 to FO8 as points, with the two-point and least-squares lines of the average edge.
