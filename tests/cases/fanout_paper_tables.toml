# the fan-out paper's printed values, transcribed as printed: Tables I to V (Sections VII.A to
# VII.D and VIII.D) and equations 23, 26, 27, 28 to 32, 34, 35, 37, 39, 41 and 42 (Sections IV
# to VIII). Every value is a string, so its printed decimals, sign and suffix are kept, and none
# is corrected. Delays are in ps. A dash is the paper's own empty entry.

# table I, complete fan-out delay measurement results
[table_I]
FO1 = { tplh = "21.05", tphl = "27.12", average = "24.09", ratio = "1.00x", ideal = "1x", deviation = "—" }
FO2 = { tplh = "34.63", tphl = "43.33", average = "39.00", ratio = "1.62x", ideal = "2x", deviation = "-19%" }
FO4 = { tplh = "43.33", tphl = "53.28", average = "48.31", ratio = "2.00x", ideal = "4x", deviation = "-50%" }
FO8 = { tplh = "55.72", tphl = "72.30", average = "64.01", ratio = "2.66x", ideal = "8x", deviation = "-67%" }

# table II, delay increment per fan-out step
[table_II]
"FO1 → FO2" = { increment = "14.91", load = "1 gate", per_load = "14.91" }
"FO2 → FO4" = { increment = "9.31", load = "2 gates", per_load = "4.66" }
"FO4 → FO8" = { increment = "15.70", load = "4 gates", per_load = "3.93" }

# table III, rise-fall asymmetry analysis
[table_III]
FO1 = { tplh = "21.05", tphl = "27.12", asymmetry = "1.29", trend = "Baseline" }
FO2 = { tplh = "34.63", tphl = "43.33", asymmetry = "1.25", trend = "Decreasing" }
FO4 = { tplh = "43.33", tphl = "53.28", asymmetry = "1.23", trend = "Decreasing" }
FO8 = { tplh = "55.72", tphl = "72.30", asymmetry = "1.30", trend = "Increasing" }

# table IV, logical effort model against measured delay
[table_IV]
FO1 = { predicted = "24.09", measured = "24.09", error = "0.0% (calibration)" }
FO2 = { predicted = "32.43", measured = "39.00", error = "+20.2%" }
FO4 = { predicted = "48.51", measured = "48.31", error = "-0.4%" }
FO8 = { predicted = "80.54", measured = "64.01", error = "-20.5%" }

# table V, wire delay comparison of the close and wide configurations
[table_V]
tPLH = { close = "60.53", wide = "44.11", improvement = "27.1%" }
tPHL = { close = "68.08", wide = "49.80", improvement = "26.9%" }
"Avg Delay" = { close = "64.31", wide = "46.96", improvement = "27.0%" }
"Wire Delay" = { close = "40.22", wide = "22.87", improvement = "43.1%" }
"Wire/Gate Ratio" = { close = "1.67×", wide = "0.95×", improvement = "—" }

# Δt_pd = 39.00 − 24.09 = 14.91 ps
[equation_23]
fo2 = "39.00"
fo1 = "24.09"
increment = "14.91"

# t_pd(FO4) = (43.33 + 53.28) / 2 = 48.31 ps
[equation_26]
tplh = "43.33"
tphl = "53.28"
average = "48.31"

# t_pd(FO4) / t_pd(FO1) = 48.31 / 24.09 = 2.00×
[equation_27]
fo4 = "48.31"
fo1 = "24.09"
ratio = "2.00×"

# t_pd(FO1) = τ × (1 + p) = 24.09 ps
[equation_28]
fo1 = "24.09"

# t_pd(FO4) = τ × (4 + p) = 48.31 ps
[equation_29]
fo4 = "48.31"

# τ × 3 = 48.31 − 24.09 = 24.22 ps → τ = 8.07 ps
[equation_30]
fo4 = "48.31"
fo1 = "24.09"
difference = "24.22"
tau = "8.07"

# 8.07 × (1 + p) = 24.09 → p = 24.09/8.07 − 1 = 1.98
[equation_31]
tau = "8.07"
fo1 = "24.09"
p = "1.98"

# t_pd(FO8)predicted = τ × (8 + p) = 8.07 × (8 + 1.98) = 80.54 ps
[equation_32]
tau = "8.07"
p = "1.98"
predicted = "80.54"

# t_pd(FO8) = (55.72 + 72.30) / 2 = 64.01 ps
[equation_34]
tplh = "55.72"
tphl = "72.30"
average = "64.01"

# t_pd(FO8) / t_pd(FO1) = 64.01 / 24.09 = 2.66×
[equation_35]
fo8 = "64.01"
fo1 = "24.09"
ratio = "2.66×"

# t_pd(close) = (60.53 + 68.08) / 2 = 64.31 ps
[equation_37]
tplh = "60.53"
tphl = "68.08"
average = "64.31"

# t_pd(wire) = t_pd(total) − t_pd(FO1) = 64.31 − 24.09 = 40.22 ps
[equation_39]
total = "64.31"
fo1 = "24.09"
wire = "40.22"

# t_pd(wide) = (44.11 + 49.80) / 2 = 46.96 ps
[equation_41]
tplh = "44.11"
tphl = "49.80"
average = "46.96"

# t_pd(wire,wide) = 46.96 − 24.09 = 22.87 ps
[equation_42]
total = "46.96"
fo1 = "24.09"
wire = "22.87"
