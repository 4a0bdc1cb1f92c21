# Logical-effort fits

Made by `python -m calef fit` from build/data/fanout.csv of the run of 2026-12-20 04:10 UTC, sources at commit 13606dd; corner tt (1.8 V, 25 C).
Cells fitted: inv_2, nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1. The delay of each pin on bench FOn is fitted as t = tau·(g·h + p) with h = n, for the rise (tPLH), fall (tPHL) and average edges, and the inverter inv_2 A (g = 1) gives tau. The two-point method solves the line through FO1 and FO4 (the fan-out paper, Section V.B, equations 28 to 31), and the least-squares method fits it over FO1, FO2, FO4 and FO8 (Section II.E, equation 15). Each is judged at the fan-outs it holds out: FO2, FO3, FO5, FO6, FO7 and FO8 for the two-point line and FO3, FO5, FO6 and FO7 for the least-squares line. An extracted fit whose error at FO7 is past 5 % of the run is a miss, which is listed in signoff/pending as a finding and is not a gate.

Not fitted: nothing of the scope.

## Inverter

| edge | method | extracted tau (ps) | extracted p | plain tau (ps) | plain p | devices tau (ps) | devices p |
|---|---|---|---|---|---|---|---|
| rise | two-point | 21.52 | 1.039 | 19.49 | 0.866 | 19.29 | 0.993 |
| rise | least-squares | 22.58 | 0.890 | 20.03 | 0.786 | 19.94 | 0.893 |
| fall | two-point | 16.08 | 0.764 | 13.69 | 0.722 | 13.70 | 0.813 |
| fall | least-squares | 17.13 | 0.544 | 14.73 | 0.477 | 14.74 | 0.560 |
| average | two-point | 18.80 | 0.921 | 16.59 | 0.807 | 16.50 | 0.918 |
| average | least-squares | 19.86 | 0.741 | 17.38 | 0.655 | 17.34 | 0.752 |

## Effort and parasitic delay

Each pin's g and p take the inverter's tau of the same edge, netlist kind and method.

| cell | pin | edge | method | extracted g | extracted p | plain g | plain p | devices g | devices p |
|---|---|---|---|---|---|---|---|---|---|
| nand2_4 | A | rise | two-point | 1.182 | 1.373 | 1.164 | 1.095 | 1.167 | 1.291 |
| nand2_4 | A | rise | least-squares | 1.229 | 1.076 | 1.226 | 0.865 | 1.227 | 1.039 |
| nand2_4 | A | fall | two-point | 1.242 | 1.259 | 1.244 | 1.101 | 1.243 | 1.284 |
| nand2_4 | A | fall | least-squares | 1.249 | 0.970 | 1.254 | 0.767 | 1.251 | 0.942 |
| nand2_4 | A | average | two-point | 1.208 | 1.324 | 1.197 | 1.098 | 1.199 | 1.288 |
| nand2_4 | A | average | least-squares | 1.237 | 1.030 | 1.238 | 0.824 | 1.237 | 0.998 |
| nand2_4 | B | rise | two-point | 1.218 | 1.826 | 1.164 | 1.490 | 1.167 | 1.774 |
| nand2_4 | B | rise | least-squares | 1.251 | 1.532 | 1.222 | 1.244 | 1.217 | 1.518 |
| nand2_4 | B | fall | two-point | 1.177 | 1.598 | 1.160 | 1.336 | 1.164 | 1.586 |
| nand2_4 | B | fall | least-squares | 1.131 | 1.440 | 1.107 | 1.164 | 1.109 | 1.407 |
| nand2_4 | B | average | two-point | 1.200 | 1.729 | 1.162 | 1.427 | 1.166 | 1.696 |
| nand2_4 | B | average | least-squares | 1.199 | 1.492 | 1.173 | 1.210 | 1.171 | 1.471 |
| nor3_1 | A | rise | two-point | 2.837 | 5.985 | 2.547 | 4.169 | 2.552 | 5.442 |
| nor3_1 | A | rise | least-squares | 2.787 | 5.517 | 2.539 | 3.932 | 2.537 | 5.123 |
| nor3_1 | A | fall | two-point | 1.898 | 2.928 | 1.752 | 1.982 | 1.731 | 2.655 |
| nor3_1 | A | fall | least-squares | 1.869 | 2.549 | 1.655 | 1.775 | 1.642 | 2.391 |
| nor3_1 | A | average | two-point | 2.436 | 4.677 | 2.219 | 3.266 | 2.211 | 4.285 |
| nor3_1 | A | average | least-squares | 2.391 | 4.237 | 2.164 | 3.018 | 2.157 | 3.962 |
| nor3_1 | B | rise | two-point | 2.928 | 5.316 | 2.590 | 3.398 | 2.582 | 4.563 |
| nor3_1 | B | rise | least-squares | 2.911 | 4.792 | 2.578 | 3.172 | 2.570 | 4.253 |
| nor3_1 | B | fall | two-point | 1.979 | 2.722 | 1.668 | 1.905 | 1.649 | 2.527 |
| nor3_1 | B | fall | least-squares | 1.999 | 2.225 | 1.606 | 1.638 | 1.595 | 2.209 |
| nor3_1 | B | average | two-point | 2.522 | 4.206 | 2.209 | 2.782 | 2.195 | 3.718 |
| nor3_1 | B | average | least-squares | 2.518 | 3.684 | 2.166 | 2.522 | 2.156 | 3.384 |
| nor3_1 | C | rise | two-point | 2.820 | 3.536 | 2.689 | 1.767 | 2.668 | 2.693 |
| nor3_1 | C | rise | least-squares | 2.803 | 3.102 | 2.697 | 1.526 | 2.664 | 2.407 |
| nor3_1 | C | fall | two-point | 1.763 | 2.123 | 1.687 | 1.257 | 1.659 | 1.818 |
| nor3_1 | C | fall | least-squares | 1.769 | 1.724 | 1.617 | 1.038 | 1.626 | 1.495 |
| nor3_1 | C | average | two-point | 2.368 | 2.932 | 2.275 | 1.556 | 2.249 | 2.330 |
| nor3_1 | C | average | least-squares | 2.357 | 2.507 | 2.240 | 1.319 | 2.222 | 2.020 |
| a22oi_1 | A1 | rise | two-point | 2.061 | 5.894 | 1.844 | 4.160 | 1.873 | 5.500 |
| a22oi_1 | A1 | rise | least-squares | 2.010 | 5.508 | 1.868 | 3.883 | 1.869 | 5.187 |
| a22oi_1 | A1 | fall | two-point | 1.791 | 3.861 | 1.688 | 2.405 | 1.666 | 3.466 |
| a22oi_1 | A1 | fall | least-squares | 1.770 | 3.424 | 1.645 | 2.064 | 1.623 | 3.059 |
| a22oi_1 | A1 | average | two-point | 1.946 | 5.025 | 1.780 | 3.436 | 1.787 | 4.655 |
| a22oi_1 | A1 | average | least-squares | 1.906 | 4.609 | 1.774 | 3.112 | 1.765 | 4.283 |
| a22oi_1 | A2 | rise | two-point | 2.085 | 6.795 | 1.934 | 4.964 | 1.960 | 6.451 |
| a22oi_1 | A2 | rise | least-squares | 2.014 | 6.409 | 1.920 | 4.739 | 1.924 | 6.171 |
| a22oi_1 | A2 | fall | two-point | 1.593 | 3.937 | 1.513 | 2.660 | 1.506 | 3.666 |
| a22oi_1 | A2 | fall | least-squares | 1.542 | 3.593 | 1.424 | 2.441 | 1.417 | 3.378 |
| a22oi_1 | A2 | average | two-point | 1.875 | 5.573 | 1.760 | 4.013 | 1.772 | 5.294 |
| a22oi_1 | A2 | average | least-squares | 1.810 | 5.194 | 1.710 | 3.765 | 1.709 | 4.984 |
| a22oi_1 | B1 | rise | two-point | 2.097 | 4.709 | 1.902 | 3.105 | 1.901 | 4.182 |
| a22oi_1 | B1 | rise | least-squares | 2.114 | 4.211 | 1.979 | 2.719 | 1.971 | 3.738 |
| a22oi_1 | B1 | fall | two-point | 1.782 | 3.032 | 1.702 | 1.544 | 1.669 | 2.470 |
| a22oi_1 | B1 | fall | least-squares | 1.783 | 2.599 | 1.673 | 1.228 | 1.650 | 2.078 |
| a22oi_1 | B1 | average | two-point | 1.962 | 3.992 | 1.820 | 2.461 | 1.805 | 3.471 |
| a22oi_1 | B1 | average | least-squares | 1.971 | 3.515 | 1.849 | 2.087 | 1.835 | 3.032 |
| a22oi_1 | B2 | rise | two-point | 2.108 | 5.567 | 1.952 | 3.900 | 1.961 | 5.107 |
| a22oi_1 | B2 | rise | least-squares | 2.105 | 5.078 | 2.019 | 3.512 | 2.012 | 4.673 |
| a22oi_1 | B2 | fall | two-point | 1.566 | 3.239 | 1.520 | 1.929 | 1.504 | 2.826 |
| a22oi_1 | B2 | fall | least-squares | 1.514 | 2.942 | 1.438 | 1.741 | 1.426 | 2.570 |
| a22oi_1 | B2 | average | two-point | 1.876 | 4.571 | 1.774 | 3.086 | 1.771 | 4.160 |
| a22oi_1 | B2 | average | least-squares | 1.850 | 4.157 | 1.773 | 2.761 | 1.763 | 3.779 |
| o21ai_2 | A1 | rise | two-point | 2.177 | 4.262 | 1.919 | 3.282 | 1.923 | 4.076 |
| o21ai_2 | A1 | rise | least-squares | 2.138 | 3.914 | 1.918 | 3.076 | 1.914 | 3.822 |
| o21ai_2 | A1 | fall | two-point | 1.716 | 2.804 | 1.514 | 2.310 | 1.521 | 2.798 |
| o21ai_2 | A1 | fall | least-squares | 1.658 | 2.531 | 1.429 | 2.106 | 1.432 | 2.569 |
| o21ai_2 | A1 | average | two-point | 1.979 | 3.638 | 1.752 | 2.881 | 1.756 | 3.545 |
| o21ai_2 | A1 | average | least-squares | 1.931 | 3.317 | 1.711 | 2.665 | 1.709 | 3.289 |
| o21ai_2 | A2 | rise | two-point | 2.009 | 3.346 | 1.933 | 2.557 | 1.929 | 3.199 |
| o21ai_2 | A2 | rise | least-squares | 2.027 | 2.925 | 2.012 | 2.181 | 1.986 | 2.815 |
| o21ai_2 | A2 | fall | two-point | 1.546 | 2.193 | 1.560 | 1.680 | 1.555 | 2.116 |
| o21ai_2 | A2 | fall | least-squares | 1.481 | 1.990 | 1.457 | 1.542 | 1.464 | 1.921 |
| o21ai_2 | A2 | average | two-point | 1.811 | 2.853 | 1.779 | 2.195 | 1.773 | 2.749 |
| o21ai_2 | A2 | average | least-squares | 1.792 | 2.522 | 1.777 | 1.910 | 1.764 | 2.435 |
| o21ai_2 | B1 | rise | two-point | 1.233 | 1.348 | 1.161 | 1.102 | 1.173 | 1.309 |
| o21ai_2 | B1 | rise | least-squares | 1.249 | 1.113 | 1.215 | 0.888 | 1.215 | 1.090 |
| o21ai_2 | B1 | fall | two-point | 1.308 | 2.134 | 1.267 | 2.071 | 1.276 | 2.323 |
| o21ai_2 | B1 | fall | least-squares | 1.294 | 1.837 | 1.267 | 1.690 | 1.268 | 1.947 |
| o21ai_2 | B1 | average | two-point | 1.265 | 1.684 | 1.204 | 1.502 | 1.216 | 1.730 |
| o21ai_2 | B1 | average | least-squares | 1.268 | 1.425 | 1.237 | 1.228 | 1.237 | 1.454 |
| mux2i_1 | A0 | rise | two-point | 2.051 | 4.142 | 1.902 | 3.166 | 1.910 | 4.049 |
| mux2i_1 | A0 | rise | least-squares | 2.071 | 3.664 | 1.979 | 2.778 | 1.981 | 3.604 |
| mux2i_1 | A0 | fall | two-point | 1.726 | 1.951 | 1.702 | 1.529 | 1.678 | 1.963 |
| mux2i_1 | A0 | fall | least-squares | 1.710 | 1.630 | 1.672 | 1.213 | 1.654 | 1.615 |
| mux2i_1 | A0 | average | two-point | 1.912 | 3.205 | 1.819 | 2.490 | 1.813 | 3.182 |
| mux2i_1 | A0 | average | least-squares | 1.916 | 2.787 | 1.849 | 2.115 | 1.842 | 2.758 |
| mux2i_1 | A1 | rise | two-point | 2.192 | 4.241 | 1.902 | 3.165 | 1.910 | 4.064 |
| mux2i_1 | A1 | rise | least-squares | 2.215 | 3.735 | 1.979 | 2.778 | 1.981 | 3.619 |
| mux2i_1 | A1 | fall | two-point | 1.886 | 1.937 | 1.701 | 1.532 | 1.677 | 1.960 |
| mux2i_1 | A1 | fall | least-squares | 1.883 | 1.562 | 1.672 | 1.216 | 1.654 | 1.610 |
| mux2i_1 | A1 | average | two-point | 2.061 | 3.256 | 1.819 | 2.491 | 1.813 | 3.190 |
| mux2i_1 | A1 | average | least-squares | 2.071 | 2.798 | 1.849 | 2.116 | 1.842 | 2.765 |
| mux2i_1 | S{!A0&A1} | rise | two-point | 4.383 | 4.292 | 4.015 | 3.213 | 4.044 | 4.310 |
| mux2i_1 | S{!A0&A1} | rise | least-squares | 4.326 | 3.754 | 4.048 | 2.809 | 4.030 | 3.902 |
| mux2i_1 | S{!A0&A1} | fall | two-point | 3.530 | 2.764 | 3.240 | 2.375 | 3.260 | 3.054 |
| mux2i_1 | S{!A0&A1} | fall | least-squares | 3.222 | 2.774 | 2.951 | 2.324 | 2.990 | 2.917 |
| mux2i_1 | S{!A0&A1} | average | two-point | 4.018 | 3.638 | 3.695 | 2.867 | 3.719 | 3.789 |
| mux2i_1 | S{!A0&A1} | average | least-squares | 3.850 | 3.331 | 3.583 | 2.604 | 3.588 | 3.483 |
| mux2i_1 | S{A0&!A1} | rise | two-point | 3.964 | 6.470 | 3.529 | 4.851 | 3.614 | 6.047 |
| mux2i_1 | S{A0&!A1} | rise | least-squares | 3.614 | 6.551 | 3.290 | 5.061 | 3.345 | 6.208 |
| mux2i_1 | S{A0&!A1} | fall | two-point | 2.352 | 6.091 | 2.188 | 4.883 | 2.232 | 5.810 |
| mux2i_1 | S{A0&!A1} | fall | least-squares | 2.095 | 5.979 | 1.918 | 4.807 | 1.955 | 5.679 |
| mux2i_1 | S{A0&!A1} | average | two-point | 3.275 | 6.308 | 2.975 | 4.864 | 3.040 | 5.949 |
| mux2i_1 | S{A0&!A1} | average | least-squares | 2.959 | 6.304 | 2.708 | 4.954 | 2.754 | 5.983 |

## Errors at held-out fan-outs

Extracted netlists. An error is the line's delay less the run's, in % of the run; a blank is a fan-out the method calibrates on. The two-point error at FO8 sets the FO8 prediction of the fan-out paper, Section VI.A, equation 32, against the run.

| cell | pin | edge | method | FO2 (%) | FO3 (%) | FO5 (%) | FO6 (%) | FO7 (%) | FO8 (%) |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | rise | two-point | +0.3 | +0.5 | -0.7 | -1.6 | -2.6 | -3.5 |
| inv_2 | A | rise | least-squares |  | +1.6 | +1.6 | +1.0 | +0.3 |  |
| inv_2 | A | fall | two-point | +5.4 | +2.3 | -1.7 | -2.8 | -3.6 | -4.2 |
| inv_2 | A | fall | least-squares |  | +2.6 | +0.8 | +0.2 | -0.2 |  |
| inv_2 | A | average | two-point | +2.3 | +1.3 | -1.1 | -2.1 | -3.0 | -3.8 |
| inv_2 | A | average | least-squares |  | +2.0 | +1.3 | +0.7 | +0.1 |  |
| nand2_4 | A | rise | two-point | +1.7 | +1.4 | -2.0 | -3.7 | -5.1 | -6.1 |
| nand2_4 | A | rise | least-squares |  | +3.1 | +1.9 | +0.8 | +0.0 |  |
| nand2_4 | A | fall | two-point | +3.5 | +1.9 | -1.6 | -2.8 | -3.8 | -4.6 |
| nand2_4 | A | fall | least-squares |  | +2.6 | +1.3 | +0.5 | -0.1 |  |
| nand2_4 | A | average | two-point | +2.4 | +1.6 | -1.8 | -3.3 | -4.5 | -5.5 |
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
| nor3_1 | A | average | two-point | +0.5 | +0.5 | -0.6 | -1.3 | -1.9 | -2.4 |
| nor3_1 | A | average | least-squares |  | +1.0 | +0.8 | +0.4 | +0.0 |  |
| nor3_1 | B | rise | two-point | +0.7 | +0.6 | -0.8 | -1.5 | -2.2 | -2.8 |
| nor3_1 | B | rise | least-squares |  | +1.3 | +1.0 | +0.5 | +0.1 |  |
| nor3_1 | B | fall | two-point | +1.8 | +1.4 | -1.6 | -3.1 | -4.2 | -5.0 |
| nor3_1 | B | fall | least-squares |  | +2.5 | +1.5 | +0.6 | -0.1 |  |
| nor3_1 | B | average | two-point | +1.0 | +0.9 | -1.0 | -2.0 | -2.8 | -3.5 |
| nor3_1 | B | average | least-squares |  | +1.7 | +1.1 | +0.6 | +0.0 |  |
| nor3_1 | C | rise | two-point | +1.0 | +0.7 | -0.7 | -1.4 | -2.2 | -2.9 |
| nor3_1 | C | rise | least-squares |  | +1.4 | +1.1 | +0.7 | +0.2 |  |
| nor3_1 | C | fall | two-point | +1.8 | +1.4 | -1.8 | -3.2 | -4.1 | -4.6 |
| nor3_1 | C | fall | least-squares |  | +2.6 | +1.2 | +0.2 | -0.3 |  |
| nor3_1 | C | average | two-point | +1.2 | +0.9 | -1.0 | -2.0 | -2.8 | -3.5 |
| nor3_1 | C | average | least-squares |  | +1.7 | +1.1 | +0.6 | +0.0 |  |
| a22oi_1 | A1 | rise | two-point | +0.4 | +0.3 | -0.3 | -0.7 | -1.0 | -1.3 |
| a22oi_1 | A1 | rise | least-squares |  | +0.5 | +0.4 | +0.3 | +0.1 |  |
| a22oi_1 | A1 | fall | two-point | +0.7 | +0.6 | -0.8 | -1.8 | -2.6 | -3.3 |
| a22oi_1 | A1 | fall | least-squares |  | +1.4 | +1.2 | +0.7 | +0.1 |  |
| a22oi_1 | A1 | average | two-point | +0.5 | +0.4 | -0.5 | -1.1 | -1.6 | -2.1 |
| a22oi_1 | A1 | average | least-squares |  | +0.8 | +0.7 | +0.4 | +0.1 |  |
| a22oi_1 | A2 | rise | two-point | +0.3 | +0.2 | -0.2 | -0.3 | -0.5 | -0.7 |
| a22oi_1 | A2 | rise | least-squares |  | +0.3 | +0.2 | +0.2 | +0.1 |  |
| a22oi_1 | A2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.0 | -1.5 | -1.9 |
| a22oi_1 | A2 | fall | least-squares |  | +0.7 | +0.7 | +0.4 | +0.0 |  |
| a22oi_1 | A2 | average | two-point | +0.3 | +0.2 | -0.3 | -0.6 | -0.9 | -1.2 |
| a22oi_1 | A2 | average | least-squares |  | +0.4 | +0.4 | +0.2 | +0.0 |  |
| a22oi_1 | B1 | rise | two-point | +1.3 | +1.1 | -1.1 | -2.0 | -2.8 | -3.5 |
| a22oi_1 | B1 | rise | least-squares |  | +1.7 | +1.0 | +0.4 | +0.0 |  |
| a22oi_1 | B1 | fall | two-point | +1.0 | +0.7 | -1.1 | -2.3 | -3.4 | -4.2 |
| a22oi_1 | B1 | fall | least-squares |  | +1.8 | +1.6 | +0.8 | +0.1 |  |
| a22oi_1 | B1 | average | two-point | +1.2 | +0.9 | -1.1 | -2.1 | -3.0 | -3.7 |
| a22oi_1 | B1 | average | least-squares |  | +1.8 | +1.2 | +0.6 | +0.0 |  |
| a22oi_1 | B2 | rise | two-point | +0.8 | +0.7 | -0.8 | -1.6 | -2.3 | -2.8 |
| a22oi_1 | B2 | rise | least-squares |  | +1.2 | +0.9 | +0.5 | +0.0 |  |
| a22oi_1 | B2 | fall | two-point | +0.3 | +0.3 | -0.5 | -1.1 | -1.5 | -1.9 |
| a22oi_1 | B2 | fall | least-squares |  | +0.8 | +0.7 | +0.3 | +0.0 |  |
| a22oi_1 | B2 | average | two-point | +0.7 | +0.6 | -0.7 | -1.4 | -2.0 | -2.5 |
| a22oi_1 | B2 | average | least-squares |  | +1.1 | +0.8 | +0.4 | +0.0 |  |
| o21ai_2 | A1 | rise | two-point | +0.6 | +0.5 | -0.5 | -1.1 | -1.5 | -1.9 |
| o21ai_2 | A1 | rise | least-squares |  | +0.9 | +0.6 | +0.3 | +0.0 |  |
| o21ai_2 | A1 | fall | two-point | +0.2 | +0.3 | -0.5 | -1.0 | -1.5 | -2.0 |
| o21ai_2 | A1 | fall | least-squares |  | +0.8 | +0.8 | +0.5 | +0.1 |  |
| o21ai_2 | A1 | average | two-point | +0.4 | +0.4 | -0.5 | -1.1 | -1.5 | -2.0 |
| o21ai_2 | A1 | average | least-squares |  | +0.9 | +0.7 | +0.4 | +0.1 |  |
| o21ai_2 | A2 | rise | two-point | +1.3 | +1.0 | -1.2 | -2.2 | -3.0 | -3.8 |
| o21ai_2 | A2 | rise | least-squares |  | +1.9 | +1.1 | +0.6 | +0.1 |  |
| o21ai_2 | A2 | fall | two-point | +0.4 | +0.4 | -0.5 | -1.0 | -1.3 | -1.4 |
| o21ai_2 | A2 | fall | least-squares |  | +0.7 | +0.3 | +0.1 | -0.1 |  |
| o21ai_2 | A2 | average | two-point | +1.0 | +0.8 | -0.9 | -1.7 | -2.4 | -2.9 |
| o21ai_2 | A2 | average | least-squares |  | +1.5 | +0.9 | +0.4 | +0.0 |  |
| o21ai_2 | B1 | rise | two-point | +1.6 | +1.3 | -1.2 | -2.3 | -3.3 | -4.2 |
| o21ai_2 | B1 | rise | least-squares |  | +2.3 | +1.5 | +0.8 | +0.1 |  |
| o21ai_2 | B1 | fall | two-point | +2.0 | +1.1 | -1.1 | -2.0 | -2.8 | -3.4 |
| o21ai_2 | B1 | fall | least-squares |  | +1.7 | +0.9 | +0.4 | -0.1 |  |
| o21ai_2 | B1 | average | two-point | +1.8 | +1.2 | -1.1 | -2.2 | -3.1 | -3.8 |
| o21ai_2 | B1 | average | least-squares |  | +2.0 | +1.2 | +0.6 | +0.0 |  |
| mux2i_1 | A0 | rise | two-point | +1.5 | +1.2 | -1.3 | -2.3 | -3.1 | -3.7 |
| mux2i_1 | A0 | rise | least-squares |  | +1.9 | +0.9 | +0.3 | -0.1 |  |
| mux2i_1 | A0 | fall | two-point | +0.9 | +0.7 | -1.1 | -2.2 | -3.1 | -3.8 |
| mux2i_1 | A0 | fall | least-squares |  | +1.7 | +1.4 | +0.7 | +0.0 |  |
| mux2i_1 | A0 | average | two-point | +1.3 | +1.0 | -1.2 | -2.2 | -3.1 | -3.7 |
| mux2i_1 | A0 | average | least-squares |  | +1.8 | +1.1 | +0.5 | -0.1 |  |
| mux2i_1 | A1 | rise | two-point | +1.6 | +1.3 | -1.3 | -2.3 | -3.1 | -3.7 |
| mux2i_1 | A1 | rise | least-squares |  | +2.0 | +0.9 | +0.4 | -0.1 |  |
| mux2i_1 | A1 | fall | two-point | +1.4 | +1.0 | -1.3 | -2.6 | -3.6 | -4.4 |
| mux2i_1 | A1 | fall | least-squares |  | +2.1 | +1.5 | +0.7 | +0.0 |  |
| mux2i_1 | A1 | average | two-point | +1.5 | +1.2 | -1.3 | -2.4 | -3.3 | -3.9 |
| mux2i_1 | A1 | average | least-squares |  | +2.0 | +1.1 | +0.5 | -0.1 |  |
| mux2i_1 | S{!A0&A1} | rise | two-point | +0.7 | +0.4 | -0.5 | -1.2 | -1.9 | -2.5 |
| mux2i_1 | S{!A0&A1} | rise | least-squares |  | +1.1 | +1.1 | +0.7 | +0.2 |  |
| mux2i_1 | S{!A0&A1} | fall | two-point | +0.2 | +0.1 | +0.2 | +0.7 | +1.3 | +2.2 |
| mux2i_1 | S{!A0&A1} | fall | least-squares |  | -0.6 | -1.2 | -1.0 | -0.5 |  |
| mux2i_1 | S{!A0&A1} | average | two-point | +0.5 | +0.3 | -0.2 | -0.5 | -0.7 | -0.8 |
| mux2i_1 | S{!A0&A1} | average | least-squares |  | +0.5 | +0.3 | +0.1 | +0.0 |  |
| mux2i_1 | S{A0&!A1} | rise | two-point | -1.0 | -0.7 | +0.8 | +1.6 | +2.3 | +3.0 |
| mux2i_1 | S{A0&!A1} | rise | least-squares |  | -1.3 | -1.0 | -0.5 | -0.1 |  |
| mux2i_1 | S{A0&!A1} | fall | two-point | -0.8 | -0.6 | +0.8 | +1.6 | +2.4 | +3.2 |
| mux2i_1 | S{A0&!A1} | fall | least-squares |  | -1.2 | -1.1 | -0.7 | -0.1 |  |
| mux2i_1 | S{A0&!A1} | average | two-point | -0.9 | -0.7 | +0.8 | +1.6 | +2.3 | +3.1 |
| mux2i_1 | S{A0&!A1} | average | least-squares |  | -1.3 | -1.0 | -0.6 | -0.1 |  |

The worst held-out error of each cell, largest in magnitude over its pins, edges and methods:

| cell | fit | fan-out | error |
|---|---|---|---|
| inv_2 | A, fall, two-point | FO2 | +5.4 % |
| nand2_4 | A, rise, two-point | FO8 | -6.1 % |
| nor3_1 | B, fall, two-point | FO8 | -5.0 % |
| a22oi_1 | B1, fall, two-point | FO8 | -4.2 % |
| o21ai_2 | B1, rise, two-point | FO8 | -4.2 % |
| mux2i_1 | A1, fall, two-point | FO8 | -4.4 % |

## Misses

Extracted fits whose error at FO7 is past 5 %. Each stands in signoff/pending as fit:CELL.PIN.EDGE.METHOD, a finding and not a gate.

| pending row | error at FO7 |
|---|---|
| fit:nand2_4.A.rise.two-point | -5.1 % |

## Figures

Both figures were written by `python -m calef fit` with the run named above (build/data/fanout.csv of 2026-12-20 04:10 UTC, commit 13606dd).

![held-out errors](fit_errors.png)

The held-out errors of every extracted fit, in % of the run, as one histogram for each method.

![delay lines](fit_lines.png)

The average delay of each pin on the extracted netlist against h = n: the runs FO1 to FO8 as points, with the two-point and least-squares lines of the average edge.
