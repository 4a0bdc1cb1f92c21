Review table
============

Each row is a case from a review of the CALEF plan: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Rows D1 to D12 come from the design
review of the plan, R1 to R4 from the second review, T1 to T5 from the review of the changes
that followed, V1 to V5 from the review of the third round of changes, and W2 from the review
of the wires build. Rows U1 to U15 are cases met in use of the built project. A part that is
not built yet is named by its row in signoff/pending, where it stands until it is built.

Severity is high where a gate could pass a wrong model or a part could not run at all, medium
where a report, a figure or the budget would be wrong, and low where only the cost or the
reproducibility of a step suffers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - A ring through mux2i_1 S in its slowest state (A0=1, A1=0) does not invert, so an
       eleven-stage loop latches and the period measure fails.
     - high
     - Rings use the slowest negative_unate state (``!A0&A1`` for S); the ring builder refuses,
       by name, a loop that does not invert an odd number of times.
     - ``calef.logic.inverting_states``; ``calef.rings.netlist.checked``, tests/test_rings.py
       (test_ring_of_a_bad_stage_count_is_refused, test_ring_on_mux2i_s_that_does_not_invert_is_refused).
       (test_mux2i_select_is_non_unate). The ring builder is not built yet (part:rings).
   * - D2
     - The kit's plain netlist has no junction capacitance, so a gate on plain benches against
       a Liberty from extracted runs mixes junction and wiring capacitance.
     - high
     - Every gate is judged on the extracted netlist; a third kind, devices (extracted without
       capacitor cards), splits the pre-layout figure into junction and wiring.
     - calef/netlists.py writes the three kinds; calef/findings/prelayout.py splits every pin,
       edge and fan-out into junction and wiring (reports/findings.md), and reports/fanout.md
       prints the split of the average delay at FO4; tests/test_fanout.py runs a hand-written FO4
       deck on all three kinds; tests/test_findings.py (test_split_by_hand) and
       tests/test_findings_build.py (test_hand_prelayout_split_of_a22oi_1_a1) work the split by
       hand; signoff runs with ``parasitics = "c"``.
   * - D3
     - Delays that fall along slew at light load would be flagged as kit defects.
     - medium
     - Delay and transition are judged along load; along slew only transitions, and a falling
       delay only where the project's own run does not fall.
     - calef/findings/monotonic.py; tests/test_findings.py (test_falls_by_a_hair,
       test_fall_along_load, test_fall_along_slew). reports/findings.md counts the delay falls
       along slew that the runs share.
   * - D4
     - The worst error per arc always lands on the near-zero, slow-input corner.
     - medium
     - Rank by abs(d) / max(5 % of abs(t_kit), 2 ps, 5 % of the input slew); print d in ps
       and in %.
     - calef/findings/kit_tables.py; tests/test_findings.py (test_worst_kit_table_entry_in_both_orders,
       test_each_term_just_past_and_just_inside, test_near_zero_entry_does_not_lead,
       test_delta_pct_keeps_the_sign_for_a_negative_reference); tests/test_findings_build.py
       (test_hand_kit_table_entry_of_inv_2).
   * - D5
     - The fan-out paper's asymmetry sense is inverted on sky130, so "largest ratio" names the
       most symmetric pin.
     - medium
     - Rank by max(r, 1/r) and name the slower edge; keep the paper's ratio as a column.
     - calef/findings/asymmetry.py; tests/test_findings.py (test_worst_asymmetry_in_both_orders,
       test_ratio_and_its_inverse_rank_alike); tests/test_findings_build.py
       (test_hand_asymmetry_of_inv_2).
   * - D6
     - The paper-arithmetic test had no single rounding rule.
     - low
     - The test states its rounding at each step and computes every table entry.
     - tests/test_fit_paper.py rebuilds tau, p and the FO8 prediction through the project's
       two-point solve, computes the entries of Tables I to V and prints those that do not
       follow; the fault ``fo2_for_fo4`` of signoff/calef.toml (``make check-fit``) fails it.
   * - D7
     - CI rebuilt everything on every landing and would pass 60 minutes on 2 cores.
     - high
     - A budget in core-minutes printed a stage by .ci/run; a fixed CI sample in config
       ``[ci]``.
     - .ci/run prints core-minutes a stage from build/times.txt; config/sky130hd.toml ``[ci]``.
   * - D8
     - Grid points side by side in one ``.tran`` cost about 9 times as much and overflow
       memory.
     - medium
     - One deck a job, a ``.control`` loop of alterparam, reset and tran with each point's own
       window; a window is doubled for the point that needs it; workers bounded by memory.
     - calef/spice.py (control), calef/benches/common.py (run_points); tests/test_spice.py.
   * - D9
     - Ring cost grows about as N squared.
     - medium
     - One ring a cell in the full run, four rings at N = 5 in CI.
     - Not built yet (part:rings).
   * - D10
     - Refining one table refined every table of the cell.
     - medium
     - Each output edge of each arc keeps its own index_1 and index_2; added points run only
       the state slowest on the kit grid, confirmed at a fixed sample.
     - reports/nldm.md (grid sizes differ between the tables of one cell);
       tests/test_nldm.py (confirmation just past the bound).
   * - D11
     - Every stage re-parsed the 12.8 MB shipped Liberty.
     - low
     - A kit stage writes build/kit/CORNER.json once a corner.
     - calef/kit.py; tests/test_kit.py on a small Liberty in tests/cases.
   * - D12
     - A Cin taken from the wrong pin of a22oi_1 was not catchable: its pins differ by a few per
       cent, signoff compares capacitance within a factor of 1.35, and the fits use h = n.
     - high
     - One (cell, pin) Cin lookup, and a record check that holds every Liberty capacitance and
       every fan-out load to the pin's own bench record within 0.1 %.
     - tests/test_cin.py; tests/test_faults.py; the fault cin_wrong_pin in signoff/calef.toml,
       caught by ``python -m calef.checks cin`` in every ``signoff run``. A second method, the
       charge drawn by an FO-n bench's loads over n and VDD, is held at mux2i_1 A0 at FO4 to the
       bench record within 1 %, a bound that the nearest other pin (9.5 % away) and a factor of 2
       cannot meet (``python -m calef.checks cin-second`` in ``make test``;
       tests/test_cin_second.py; the hand deck of tests/test_fanout.py checks the charge of
       a22oi_1 A1 at FO4 by a second simulation).
   * - R1
     - Timed-path, solver and Elmore limits lay outside the lock, and the plan let a bound be
       doubled with a reason.
     - high
     - The project writes no wider bound; the ``[[spec]]`` rows carry the fixed limits and are
       added to the lock with the part that each guards.
     - tests/test_pending.py (no ``wider`` key and no ``[limits]`` in signoff/calef.toml;
       test_spec_rows_keep_their_limits). The rows stand in the locked part files
       signoff/calef.wires.toml, calef.rings.toml and calef.paths.toml, which signoff/calef.toml
       includes with their parts (part:wires, part:rings, part:timed-paths).
   * - R2
     - CI gated four short rings, so most reported rings could miss 10 % and pass.
     - high
     - CI holds every row of the committed rings.csv to 10 % and fails on a missing row or on
       checksums that differ from the fresh build.
     - The ``rings`` bench (``python -m calef.rings.gates``) takes the worst lap error over the
       rings of the build and every committed row, after rendering every ring of the full job;
       tests/test_ring_committed.py (test_the_bench_prints_the_worst_lap_over_both_tables,
       test_a_missing_row_is_named, test_a_changed_checksum_is_named); fault
       ``lap_at_stage_pin`` fails ``spec:ring_laps`` (tests/test_faults.py).
   * - R3
     - The written Liberty had no load or slew limits, so STA extrapolated without a violation.
     - medium
     - max_capacitance on each output and max_transition on each input, from the last index
       values that the pin's own tables share.
     - calef/liberty/writer.py; tests/test_sta_limits.py (OpenSTA flags a load and a slew 1 %
       past them and nothing 1 % inside).
   * - R4
     - R_eq = VDD/(2 IDSAT) as a linear source makes short wires at least 31 % fast.
     - high
     - The solver keeps the specified R_eq and reports its error; the R_eq/ln 2 figure of the
       heaviest network of each edge is held to its transistor run (as changed by T5).
     - tests/test_review_cases.py (inv_2 extracted into 0.1 pF); tests/test_idsat.py
       (test_r_eq_at_one_point_matches_the_sweep, test_source_resistance_takes_r_n_falling_and_r_p_rising);
       tests/test_wire_gates.py (test_driver_bound, test_driver_needs_its_wire_capacitance,
       test_driver_gate_takes_the_larger_magnitude); tests/test_idsat.py
       (test_r_eq_off_by_two_fails_the_driver_row, test_r_n_and_r_p_swapped_fail_the_driver_row);
       the ``driver`` row of signoff/calef.wires.toml, judged under the grid's first slew (case U3).
   * - T1
     - Magic writes the capacitor cards of one cell in a different order on each run, so a
       checksum of the netlist file fails on an unchanged tree.
     - high
     - The extracted netlist is written in a canonical form (cards sorted by node pair and
       value, then renumbered); checksums are of that form.
     - tests/test_netlists.py (inv_2 extracted twice into two folders, byte-identical; card
       order and numbering cases in tests/cases).
   * - T2
     - Six cells in CI did not fit the budget.
     - medium
     - CI builds the sample inv_2, a22oi_1 and mux2i_1; the merge takes the committed
       liberty/cells/CELL.lib of the other cells, so signoff judges all six on every landing;
       one ``[[rebuilt]]`` entry a sample cell.
     - tests/test_liberty.py (the CI merge takes the sample fresh and the rest committed, and
       fails naming a missing committed file); signoff/calef.toml ``[[rebuilt]]``; .ci/run.
   * - T3
     - With a fan-out subset in CI, fits and findings that read every pin would stop or skip
       silently.
     - medium
     - Fits, findings and wires take the CI sample as their scope and print what they did not
       run; the fan-out stage and its report do the same.
     - tests/test_fanout.py (test_ci_kinds, test_report_says_what_did_not_run);
       tests/test_fit.py (test_binate_pin_and_ci_scope, test_stage_in_ci_scope);
       tests/test_findings_build.py (test_stage_in_ci_scope); tests/test_wire_scope.py
       (test_ci_scope_names_the_mission_cells_it_does_not_run).
   * - T4
     - The D4 ranking still put the slow-input, light-load corner first.
     - medium
     - The scale is max(5 % of abs(t_kit), 2 ps, 5 % of the input slew). Note that at 1.5 ns
       the slew term (75 ps) scales every entry alike, so with the review's figures (-77.1 ps
       against -27.6 ps in the kit, 234 ps against 200 ps) the negative entry still ranks above
       the 17 % rise gap (0.66 against 0.45) and neither is a finding; the extracted runs put the
       inv_2 rise gap (+64.2 ps, +33 %) first there, 0.86 against 0.34 (reports/findings.md).
     - reports/findings.md ranks inv_2 cell_fall at 1.5 ns and 0.5 fF with and without the slew
       term; tests/test_findings.py (test_negative_entry_leads_only_without_the_slew_term, whose
       case with the review's figures is kept as an expected failure);
       tests/test_findings_build.py (test_hand_kit_table_entry_of_inv_2).
   * - T5
     - The wire source was not the R_eq that the requirements name, so the specified model's
       error was never shown.
     - medium
     - The solver is driven by R_eq as specified and its error is a finding; the R_eq/ln 2
       figure stands beside it and the driver check holds it to 25 %.
     - build/data/wires.csv holds the R_eq and R_eq/ln 2 networks of every cell, edge and wire;
       reports/wires.md sets the R_eq error against the transistor run beside the R_eq/ln 2 error
       on every network (calef/report/wires.py; tests/test_report_wires.py).
   * - V1
     - The ring gate held only the ring pin's slowest state, while a22oi_1 tied the natural way
       (B1 = B2 = 0) runs 25 % faster than its lap predicts.
     - high
     - State arcs: a timing group with ``when`` for every sensitizing side state; rings built
       and gated in every inverting state of their pin, and CI holds a22oi_1's FO1 ring in each.
     - State groups built (19 beside their defaults; signoff ``arcs`` judges each against its own
       state): tests/test_state_arcs.py (test_opensta_takes_the_tied_states_group_and_the_default_when_free
       on tests/cases/a22oi_tied.v, test_state_group_entry_against_a_direct_run_of_that_state on
       tests/cases/a22oi1_state_hand.sp). Rings built in every inverting state of the ring pin,
       the side pins tied in the ngspice ring and in the lap's Verilog; CI builds a22oi_1's FO1
       close ring at N = 5 in each of its three states (config ``[ci] rings``);
       tests/test_rings.py (test_a22oi_rings_on_a2_in_its_three_inverting_states).
   * - V2
     - A locked part file could stay inert with nothing to build it, and the lock was copied too
       late for ``signoff run`` to pass its lock check.
     - high
     - The lock is copied first; every locked part file that signoff/calef.toml does not include
       has its ``part:`` row in signoff/pending.
     - tests/test_pending.py (test_every_locked_part_file_is_included_or_stands_as_a_part,
       test_a_part_file_neither_included_nor_listed_is_caught, test_an_unknown_part_file_fails);
       ``signoff lock``. Timed paths built: the paths stage and the ``paths`` bench, with
       signoff/calef.paths.toml included (every locked part file now is) and the fault
       ``path_edges_swapped``; tests/test_paths_committed.py, tests/test_paths_units.py,
       tests/test_paths_second.py.
   * - V3
     - A factor of 2 in the wire capacitance passed every wire gate, because the solver, the
       Elmore estimate and the SPEF share one c.
     - medium
     - r and c each have a hand check at one geometry against the technology file.
     - tests/test_wire_geometry.py (test_r_per_um_at_minimum_width_is_the_sheet_over_the_width,
       test_wire_c_is_area_and_perimeter, test_a_wire_below_minimum_width_fails_drc_and_the_minimum_passes).
   * - V4
     - Committed ring rows keyed only by the Liberty and netlist checksums kept stale figures
       after a change to the wires, the writers or the decks.
     - medium
     - Each row of rings.csv and paths.csv carries one checksum of the ring's or bench's
       rendered inputs; CI renders every one without simulating and fails on a difference.
     - rings.csv: the checksum covers the ngspice deck with its ladders and first window, the
       extracted netlist, the lap's Verilog and SPEF, decks/lap.tcl with its settings and the
       digests of the project and kit Liberty (``calef.rings.render``);
       tests/test_ring_committed.py
       (test_a_change_to_the_ladder_writer_alone_changes_every_ring_with_a_wire). paths.csv not
       built yet (part:timed-paths).
   * - V5
     - The dropped-capacitance fault could survive the solver gate where the receiver's Cin is
       stamped apart from the ladder.
     - medium
     - The solver stamps each node's whole capacitance once, and the patch skips the last
       node's stamp.
     - calef/wires/mna.py adds the receiver's Cin to the far node before the stamp loop;
       tests/test_mna.py (test_loaded_ladder_against_exact drops the last node's capacitance);
       tests/faults/dropped_node_cap.patch and tests/test_faults.py
       (test_dropped_node_cap_fault_moves_the_solver_past_its_bound). With the wires part file
       included, ``signoff run`` of the full job at d62ea9c caught the fault on the ``solver`` row
       at 19.0 times its allowance (CI sample, worst on a loaded network).
   * - U1
     - ABC crashed on the written Liberty (``abc -liberty`` in Yosys 0.69: a segmentation fault
       in its Liberty reader), because a ``lu_table_template`` without an index gives ABC no
       table size; its default mapper ``&nf`` crashes a second time because the library has no
       buffer. signoff's Liberty check reads with Yosys ``read_liberty``, so nothing in CI ran
       ABC.
     - high
     - Every template carries index_1 and index_2 of its own size (1 to n, as in the kit's
       templates; each table keeps its own index). The mapping step (``python -m calef map``,
       decks/map.ys and decks/prove.ys) maps a small design with ABC's ``map`` mapper and proves
       the result equal to its source with each cell read from its Liberty ``function``; it runs
       in ``make test``. ABC's notice of a library without a buffer stays
       (formats:abc-buffer-notice).
     - tests/test_liberty.py (templates of another size or without an index fail the merge);
       tests/test_map.py (a copy without template indexes fails with ABC's message; nand2_4
       written as an AND fails the proof; a flip-flop fails as unmapped).
   * - U2
     - The fan-out window came from a fixed driver resistance, so the FO8 edge of every
       a22oi_1, nor3_1 and mux2i_1 deck had not finished in the first window and the deck ran
       again doubled; the failed attempts cost about 40 % of the stage.
     - medium
     - Each half-window is read from the cell's own NLDM tables at the largest bench's load:
       both stages' delays and an exponential tail to the settled share, times a margin. The
       settle check and the doubling stay as the guard; the stage prints the decks it re-ran.
     - tests/test_fanout_window.py (the window by hand on a table whose corners all differ;
       a22oi_1 A1 at FO8 finishes in its first window, and a window one step short of the edge
       is doubled); build/data/fanout_windows.csv.
   * - U3
     - The driver row failed as the wires were first specified. With the transistor runs driven
       by a ramp of the kit grid's middle slew (0.122 ns), the R_eq/ln 2 source missed the
       heaviest network (metal1, 1 um by 1000 um, 107 fF) of nand2_4 by -33.6 % (rise) and
       -28.1 % (fall) and of inv_2 by -25.3 % (fall), against the 25 % bound (full job at
       d62ea9c). The linear source is an ideal step and carries none of the cell's own delay
       under its input edge, which at that slew is 17 % to 33 % of the total. The same case
       stands in the design review as W1.
     - high
     - The driver check's transistor run is driven by a ramp of the kit grid's first slew
       (0.01 ns, the least of the kit's index), the grid's nearest edge to the step; the bound
       stays at 25 %. The middle-slew runs stay on every network and are reported with a second
       model, the no-wire run plus the wire's part of the linear run. A transistor run's step is
       a share of its window alone, because ngspice cuts its step at the corners of the input's
       pwl. The part file is included with its ``wires`` bench and its two faults.
     - tests/test_cin.py (test_first_slew_is_the_least_of_the_index,
       test_a_bad_slew_index_names_the_cell_and_the_table); tests/test_wire_gates.py (the driver
       tests on the first slew, the 80 fF limit just under and at); tests/test_idsat.py
       (test_true_r_eq_meets_the_driver_row, test_r_eq_off_by_two_fails_the_driver_row,
       test_r_n_and_r_p_swapped_fail_the_driver_row); tests/test_review_cases.py (the first-slew
       run of inv_2 against tests/cases/wire_inv2_first_hand.sp, stepped at a twentieth of the
       ramp throughout, within 0.5 %); tests/test_wire_second.py (the second model by hand);
       ``python -m calef.wires.gates`` (full job at b4f13ba: 20.08 %, nand2_4 rise) and
       ``signoff run`` (faults 4 of 4); reports/wires.md, driver check.
   * - U4
     - CI re-ran the wire networks of its sample cells only, so the other cells' figures,
       nand2_4's driver case among them, were held by nothing.
     - high
     - The full job's table is committed as reports/wires.csv with a checksum of each network's
       rendered inputs. The ``wires`` bench renders every network of the full job without
       simulating, fails on a missing or extra row, a checksum or a row's own inputs (r, c,
       source, load) that differ from the rendering, and a fresh row unlike the committed one,
       and takes each figure as the worst over the fresh build and every committed row. CI
       extracts all six cells for it.
     - tests/test_wire_committed.py (a committed figure past a bound fails its row; a missing
       row, an extra row and a changed checksum fail naming the network; a change to the ladder
       writer alone changes the checksum of every network with a wire; a row's own capacitance,
       source or load unlike its rendering fails); ``python -m calef.wires.gates``.
   * - U5
     - The fan-out stage read the default groups through the Liberty writer while the writer
       imported the benches, so the two packages imported each other.
     - low
     - The NLDM grid reader and the default groups live with the nldm records; no bench imports
       calef.liberty.
     - tests/test_nldm.py (test_no_bench_imports_the_liberty_package,
       test_writer_gives_a_reader_failure_as_its_own).
   * - U6
     - A source of R_eq times ln 2 in place of R_eq/ln 2 passed every wire test; only the
       report's cross-check against idsat.csv stopped it.
     - medium
     - The source is held to a hand value, and every linear row of the build to R_eq or
       R_eq/ln 2 from idsat.csv.
     - tests/test_idsat.py (test_r_eq_ln2_source_by_hand,
       test_every_linear_source_of_the_build_is_its_r_eq).
   * - U7
     - The state spread of reports/nldm.md takes the centre of the kit's index; on 7 by 7 grids
       the lower and upper middle coincide, so a centre at the lower middle passed every test.
     - low
     - A case on a 4 by 4 index expects the upper middle that the function names.
     - tests/test_report_nldm.py (test_spread_takes_the_upper_middle_of_an_even_index).
   * - U8
     - The first committed-table check compared checksums alone, so a committed row whose own
       capacitance, source or load had been changed passed it, and a short wire given 500 fF
       became nand2_4's heaviest network (driver figure 59.8 % against 20.1 %).
     - medium
     - Every committed row's inputs are held to the row its network renders now.
     - tests/test_wire_committed.py (test_a_committed_input_unlike_its_rendering_is_named).
   * - U9
     - An SDF written by OpenSTA from a lap of a22oi_1 gave, read back, a period other than the
       lap's own: the state groups had no ``sdf_cond``, so write_sdf gave their IOPATHs no COND
       and each one, read back, annotated every group of its pin.
     - medium
     - The Liberty writer gives every ``when`` group its ``sdf_cond`` and writes a pin's default
       group after its state groups, so that the default's unconditional IOPATH comes first in
       the SDF and each COND IOPATH then annotates its own group. Every lap of the rings stage
       is read back from its SDF by a fresh OpenSTA and must give the same period.
     - tests/test_ring_sdf.py (test_the_lap_of_a_state_ring_reads_back_from_its_sdf in each
       state, test_without_sdf_cond_the_state_groups_read_back_as_one,
       test_every_state_group_carries_its_sdf_cond_and_comes_before_the_default).
   * - U10
     - OpenSTA 3.1.0 here crashed (segmentation fault) when a lap's arrival or slew property was
       read before any report had timed the design.
     - low
     - decks/lap.tcl times the design with a report before it reads a property; a crash fails
       the ring, naming its log.
     - Every lap of the rings stage; tests/test_rings.py (test_lap_log_gives_the_lap_delays).
   * - U11
     - The second simulation of the ring period against the FO1 fan-out bench assumed the
       bench's stage saw a ring's own edge, but the bench's shaping stage is driven by a ramp of
       the grid's middle slew, so its tPLH and tPHL are 10.7 % and 4.1 % longer than the ring's.
     - low
     - The case stays as a listed expected failure; the ring's period is also held to N times
       its own stage delays, which come from other crossings.
     - tests/test_ring_committed.py (test_the_inv_2_ring_without_wires_against_its_fo1_bench,
       expected failure listed in signoff/pending as test:rings.fo1-bench-second-simulation;
       test_the_ring_period_is_n_stage_delays_of_each_edge).
   * - U12
     - A job that failed in a stage's pool of workers let every queued job run to its end
       before the stage stopped.
     - low
     - The pool drops the jobs not yet started at the first failure.
     - ``calef.benches.common.pool``.
   * - U13
     - Timed on the extracted fan-out benches, the Liberty with Cin as the charge from rest to
       rest was 10.6 % slow on mux2i_1 S (A0 = 1, A1 = 0) at FO8, fall, past the path bound.
       On that bench's own waveform (its fan-out deck run again with ``wrdata``), each load's S
       pin draws 4.19 fF until the output that drives it crosses 50 %, against its record of
       4.93 fF; the rest flows after the edge.
     - high
     - Cin is the charge from rest to the end of the input ramp. Of three definitions tried on
       the same fan-out runs and ring laps (rest to rest, to the pin's own 50 % point, to the
       end of the ramp), only this one holds every path and every lap within 10 %, and it
       lies within a few percent of the kit's own pin capacitances. The charge from rest to
       rest is kept for the second method.
     - The ``timed_paths`` gate over every path of the full job; tests/test_cin.py (the deck's
       charge window by hand), tests/test_cin_second.py (the second method on the charge from
       rest to rest).
   * - U14
     - A fan-out deck's first window was sized from the largest Cin over every netlist kind its
       pin ran on, so the extracted deck of a pin that CI runs on one kind had another window,
       and other figures, than in the full job.
     - medium
     - The window is sized from the Cin of the deck's own kind, so the committed paths of the
       sample hold the same checksums in CI as in the full job.
     - tests/test_fanout_window.py (test_window_takes_the_cin_of_the_decks_own_kind); the paths
       bench compares the fresh and committed checksums of every CI bench.
   * - U15
     - README overstated the default groups' transitions and the path and ring bounds'
       reach: paths past FO8, and a 1000 um ring, failed over 10 % fast.
     - medium
     - The README states each reach.
     - Runs outside the full job, not committed.
   * - W2
     - OpenSTA passes on the largest slew over every group of the driven pin, so a ring in a
       fast state is timed with a slow state's edge.
     - medium
     - Side pins are tied as constants in the lap's Verilog; each lap also runs on the ring's
       state view, the project Liberty with the ring pin's timing groups reduced to the one
       whose ``when`` holds under the ties, and the ring gate holds both laps.
     - tests/test_rings.py (test_lap_verilog_stages_dummies_and_ties,
       test_worst_lap_over_both_libraries); tests/test_state_view.py (the view's groups and
       refusals, and OpenSTA's slew at Y on the tied a22oi_1 of tests/cases against a hand
       reading, on the view and on the merged library); tests/test_ring_committed.py (the view
       in each ring's checksum); the fault ``view_keeps_default``; the ``ring_laps`` gate over
       both laps of every ring of the full job.

