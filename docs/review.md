# Review table

Each finding of the design review of the plan (D1 to D12, the shared design-review record) and
of later reviews (R1 to R4, cases from a second review of the plan): the failing case, the fix,
and the test or run that shows it. "Not built yet" names the part of the plan that will show
it; that part stands in signoff/pending.

| id | failing case | fix | shown by |
|---|---|---|---|
| D1 | a ring through mux2i_1 S in its slowest state (A0=1, A1=0) latches | rings use the slowest negative_unate state; the builder refuses a loop that does not invert | `calef.logic.inverting_states`, tests/test_logic.py (mux2i S: only `!A0&A1` inverts); the ring builder is not built yet (part:rings) |
| D2 | the plain netlist has no junction capacitance, so gates on it mix junction and wiring | every gate is judged on `extracted`; a third kind, `devices`, splits the pre-layout figure | calef/netlists.py writes the three kinds; reports/fanout.md prints the split at FO4; signoff runs with `parasitics = "c"` |
| D3 | delays that fall along slew at light load were flagged as kit defects | judge delay along load only; along slew, transitions only | not built yet (part:findings) |
| D4 | the worst error per arc always lands on the near-zero corner | rank by abs(d) / max(5 % of abs(t_kit), 2 ps); print d in ps and % | not built yet (part:findings, part:findings-minmax) |
| D5 | the paper's asymmetry sense is inverted on sky130 | rank by max(r, 1/r), name the slower edge | not built yet (part:findings, part:findings-minmax) |
| D6 | the paper-arithmetic test had no single rounding rule | state the rounding a step; compute every table entry | not built yet (part:fit-paper-test) |
| D7 | CI rebuilt everything on every landing | a budget in core-minutes printed a stage; a fixed CI sample in config `[ci]` | .ci/run prints core-minutes a stage from build/times.txt; config/sky130hd.toml `[ci]` |
| D8 | grid points side by side in one `.tran` cost about 9x | one deck a job, a `.control` loop of alterparam, reset and tran, a window a point, doubling a point | calef/spice.py `control`, calef/benches/common.py `run_points`; tests/test_spice.py |
| D9 | ring cost grows about as N^2 | one ring a cell in the full run, four rings at N = 5 in CI | not built yet (part:rings) |
| D10 | refining one table refined every table of the cell | each output edge of each arc keeps its own index_1 and index_2 | liberty/calef_sky130hd_tt.lib: inv_2 cell_fall and cell_rise have grids of different sizes; reports/nldm.md |
| D11 | every stage re-parsed the 12.8 MB shipped Liberty | a `kit` stage writes build/kit/CORNER.json once a corner | calef/kit.py; tests/test_kit.py on a small Liberty in tests/cases |
| D12 | the wrong-pin Cin fault was not catchable | one (cell, pin) Cin lookup and a record check within 0.1 % | `calef.benches.cin.lookup`; tests/test_cin.py; the fault itself waits for a22oi_1 (fault:cin_wrong_pin) |
| R1 | timed-path, solver and Elmore limits lie outside the lock, and the plan lets a bound be doubled with a reason | the project writes no wider bound: its [[spec]] rows will carry the specification's fixed limits (paths 10 %, solver worst abs(d)/max(3 %, 1 ps) at most 1, a stated Elmore figure) with a test that they stay so | tests/test_pending.py checks signoff/calef.toml adds no `wider` key and no `[limits]`; the rows are not built yet (part:spec-rows) |
| R2 | CI gates four short rings, so most reported rings can miss 10 % and pass | CI will hold every row of the committed rings.csv to 10 % and fail on a missing row or on checksums that differ from the fresh build | not built yet (part:rings, its reason carries the rule) |
| R3 | the written Liberty had no load or slew limits, so STA extrapolated without a violation | max_capacitance on each output and max_transition on each input, from the last index values the pin's own tables share | calef/liberty/writer.py; tests/test_sta_limits.py: OpenSTA flags a load and a slew 1 % past them, and nothing 1 % inside |
| R4 | R_eq = VDD/(2 IDSAT) as a linear source resistance makes wire delays at least 31 % short, and the solver gate cannot see it | the ladder's source resistance is R_eq/ln 2; each edge's short-wire delay is compared with its transistor run within a bound that catches a factor of 2 or swapped R_n and R_p | the case holds: tests/test_review_cases.py runs inv_2 (extracted, tt): IDSAT of the pull-down 0.592 mA, R_n = 1.52 kOhm; into 0.1 pF from a 10 ps edge ngspice gives tPHL 172 ps, where 0.69 R_n C is 105 ps (39 % short) and R_n C 152 ps (12 % short) (run of 2026-12-19); the wires themselves are not built yet (part:wires, its reason carries the rule) |
