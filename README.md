# CALEF

CALEF checks the sky130_fd_sc_hd library against its own layout-extracted transistor netlists,
through logical effort, for a shuttle team whose silicon carries ring oscillators. It
re-extracts each cell with Magic, simulates it with ngspice, writes NLDM Liberty that OpenSTA
and Yosys read, and reports where the shipped tables disagree, so that the team knows, stage by
stage, whether the library predicts what they will measure.

Release 1 covers the kit sky130A at the tt corner (1.80 V, 25 C) and six cells: inv_2, nand2_4,
nor3_1, a22oi_1, o21ai_2 and mux2i_1. All six are built through extraction, Cin, NLDM tables,
Liberty, fan-out benches FO1 to FO8 on three netlist kinds, logical-effort fits, the findings
against the shipped tables, the wire networks of the idsat and wires stages, ring
oscillators and the fan-out benches as paths, each timed by OpenSTA against ngspice. Everything
not built yet, and every figure not met, stands in `signoff/pending`, one row each, with its
reason.

## Commands

On a fresh clone, with `PDK_ROOT` pointing at the kits:

    make          # the main job: kit stage, extraction, cin, nldm, fanout, fit, findings, idsat, wires, Liberty, mapping, rings, paths, reports
    make test     # the fixed CI sample, then `signoff run signoff/calef.toml`, then pytest

Each sets up what it needs on first use (a venv in `.venv` with the Python packages). `make
STAGE` runs one stage (kit, extract, cin, nldm, fanout, fit, findings, idsat, wires, liberty, merge, map, rings, paths, report); `J=N` sets
the workers. `make commit-lib` copies the built Liberty of a full build to `liberty/` (the merged
library) and `liberty/cells/` (one file a cell).

`make test` builds the fixed CI sample of config `[ci]`: inv_2, a22oi_1 and mux2i_1 through
Cin, NLDM and their per-cell Liberty, and fan-out benches on every pin of theirs on the
extracted netlist, with the plain and devices kinds on one pin of each. The merge takes these
fresh files and the committed `liberty/cells/` files of the other three cells, so `signoff run`
judges all six cells on every landing, and `[[rebuilt]]` compares each fresh sample file with
its committed copy. The idsat and wires stages run on the sample's three cells, and the rings
stage on the CI rings of config `[ci] rings` (eight rings of N = 5), and the paths stage on
the sample's extracted fan-out benches (9 decks, 144 paths). The mapping
step and `make check-cin` run before `signoff run`, and pytest runs after it even where it
fails. `.ci/run`
installs what it uses, runs `make test`, prints `signoff/pending` and the core-minutes of each
stage.

## Tools it needs

| tool | version here | use |
|---|---|---|
| ngspice | 45 | every number, batch mode, one thread a run |
| Magic | 8.3 | C-only extraction of each cell from the kit's .mag |
| OpenSTA (`sta`) | 3.1 | times the ring laps on the written and the kit's Liberty with their SPEF, writes and reads back their SDF; times the fan-out benches as paths; limit checks in tests |
| Yosys | 0.69 | reads the written Liberty (through signoff); maps a small design with `abc -liberty` and proves the result equal to its source (`make map`) |
| signoff | 1.6 | the project's sign-off: it judges what was built and builds nothing |
| Python | 3.11 | numpy, scipy, pandas, matplotlib, liberty-parser, spicelib, pytest (from PyPI, installed by `make`) |
| sky130A kit | in `$PDK_ROOT` | the shipped Liberty, .mag, spice and the combined ngspice models, read where they lie |

`signoff run signoff/calef.toml` is the project's sign-off. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`; it is not a sign-off. No release is cut while `signoff/pending` holds a row,
whatever the last line says.

`python -m calef.checks cin` is the project's own Cin record check: it holds every input
capacitance of the built Liberty and every fan-out load to the pin's own Cin bench record within
0.1 % (config `[cin]`), and exits 1 naming the cell, pin and attribute on a miss. The fault
`cin_wrong_pin` of `signoff/calef.toml` plants a lookup that answers with the neighbouring pin
of a22oi_1, and `signoff run` shows this check catching it.

The Cin bench (decks/cin.sp) drives the pin with a ramp of the kit grid's middle slew, the
output loaded by one copy of the cell, in every side state. Cin is the charge drawn through the
pin from rest to the end of the ramp, over VDD, the largest over the side states, rise and fall
apart; the Liberty's `capacitance` is their mean. The charge that still flows after the ramp,
while the cell's output settles, is left out, because a driver's output has crossed its
threshold before its loads draw it. Measured on the timed paths, the charge from rest to rest
made the Liberty up to 10.6 % slow (mux2i_1 S, A0 = 1, A1 = 0, FO8, fall), and the charge to
the pin's own 50 % point made it up to 12.8 % fast (nand2_4 A at FO8, rise); the ramp's
window gives every path within 7.5 % and lies within a few percent of the kit's own pin
capacitances. The bench records the charge from rest to rest beside it (cin.csv, `rest_value`).

Cin is also measured by a second method. The loads of every fan-out bench hang behind a 0 V
source, and the charge they draw over each output edge, divided by n and VDD, is recorded in
fanout.csv as `cin_charge_rise` and `cin_charge_fall` (pF). A load charged in the wrong sense
fails the bench, because it means that the edges or halves are swapped.
`python -m calef.checks cin-second` holds one point, config `[cin] second_method` (mux2i_1 A0 at
FO4), to the Cin bench's charge from rest to rest of the same pin, side state and edge within
1 %. The check refuses
a bound that the cell's nearest other pin or a factor of 2 could meet (A1 lies 9.5 % away).
`reports/cin.md` sets the two methods side by side for every pin. `make check-cin` runs both
checks, and `make test` runs it.

The fan-out stage sizes each deck's window from the cell's own NLDM tables (build/data/nldm),
so the nldm stage runs first. Each half-window holds one edge of the largest bench: the shaping
stage's and the cell's delays and transitions are read at that bench's load n·Cin, an
exponential tail takes the output from its 50 % point to within 5 % of the rail, and the sum
is multiplied by config `[fanout] window` table_margin (1.3). A deck whose edge has still not
finished runs again with its window doubled, as before. The stage prints how many decks ran
again and writes each deck's half-window and settling times to build/data/fanout_windows.csv.

The nldm stage starts each table at the kit's own index for the cell and adds rows and columns
where a direct run at a grid cell's centre misses the bilinear reading by more than half the arc
bound (5 % or 2 ps). A pin whose output follows it in several side states (a22oi_1: three on
each of A1, A2, B1 and B2; o21ai_2 B1: three; mux2i_1 A0 and A1: two each) gets a default timing
group, whose every entry is the delay of the state slowest in delay there with that state's own
transition, so another state's edge can be slower at the same point (mux2i_1 A0 and A1, a22oi_1
A1 and A2; mux2i_1 A0 at 1.075 ns and 0.5 fF reads a fall_transition of 0.1359 ns in the
default, from !A1&!S, and 0.1919 ns in the group A1&!S), and beside it one timing group a state
with `when` (the state as a Boolean of the other inputs, `A2&!B1&!B2`), from runs of that state
alone: 19 state groups. A state group starts on its default's final grid, runs its state at the
points that lack it, and adds points by its own centre runs, so that it never has fewer points
than the default. The states come from the kit's `function`; the writer refuses a `when` that
names a pin the cell lacks or a state under which the output does not follow the pin. mux2i_1's
S keeps its two `when` groups, one for each timing_sense. OpenSTA 3.1.0 takes the delay of a
state's group where the netlist ties the other inputs (1'b0, 1'b1) or `set_case_analysis` holds
them, and the default's delay where they are free; tests/test_state_arcs.py shows the ties and
the free pins on tests/cases/a22oi_tied.v. The slew it passes on from the output is not that
group's. Where the netlist ties the side pins, it is the largest over every group of the driven
pin, the disabled ones included; where they are free, or held by `set_case_analysis` on ports
that carry an input transition, it is the largest over every group into the output, the side
pins' own included. On a22oi_tied.v with the committed Liberty, 1.5 ns at every input and 0.5 fF
(OpenSTA 3.1.0 through decks/when_arcs.tcl, run on 2026-12-21), a rise at A1 gives Y a fall slew
of 0.2340 ns where the netlist ties A2 = 1, B1 = B2 = 0 (the group A2&B1&!B2; the tied state's
own is 0.2025 ns), and 0.2368 ns, from B1's groups, where the side pins are free or held by
`set_case_analysis`. The findings and the fan-out windows read the default groups alone, as the
kit has no others.

`python -m calef map` maps tests/cases/map_design.v, a small combinational design written
for this purpose, onto the merged library of the corner with Yosys (`abc -liberty`,
decks/map.ys). It then proves the mapped netlist equal to its source with a miter and
`sat -prove`, with every cell read as the logic of its Liberty `function` (decks/prove.ys).
Every `lu_table_template` of the written Liberty carries an index of its own size, because
ABC takes the table size from the template. ABC's default script ends in `&nf`, which crashes
on a library without a buffer, so the script maps with `map`. The step fails on any crash,
error or warning of Yosys or ABC, on a cell type left unmapped (a flip-flop, for example) and
on any result but a proof. ABC's notice of a library without a buffer is the one exception: it
cannot be avoided with these six cells, so it is printed as a note and stands in
`signoff/pending` (formats:abc-buffer-notice). The counts and the proof are written to
build/runs/map/CORNER/cells.csv.

The fit stage (`python -m calef fit`) fits t = tau·(g·h + p), h = n, to the fan-out benches of
every pin, edge and netlist kind: the inverter inv_2 gives tau and p, every other pin g and p
with the inverter's tau of the same edge, kind and method. It fits by the two-point solve
through FO1 and FO4 (the fan-out paper, Section V.B) and by a least-squares line over FO1, FO2,
FO4 and FO8 (Section II.E), and gives each fit's error at the fan-outs it does not calibrate on.
An extracted fit whose error at FO7 is past 5 % is a finding, not a gate: it stands in
`signoff/pending` as `fit:CELL.PIN.EDGE.METHOD` with its error, and a test holds that list to the
fits. The full job writes `reports/fit.md`, `reports/fit.csv` and two figures; any other scope
(the CI sample, `--cells`) writes them into `build/reports/` and prints what it did not fit.

`make check-fit` runs the fan-out paper's arithmetic as a unit test (`tests/test_fit_paper.py`:
tau, p and the FO8 prediction rebuilt through the project's two-point solve, and the printed
entries of Tables I to V that do not follow from their operands) and the inverter fit check
(`python -m calef.checks fit`), which works the inverter's tau and p out again from its fan-out
runs by equations 30 and 31 and by `numpy.polyfit` and holds `build/data/fit.csv` to them within
0.1 %. The fault `fo2_for_fo4` of `signoff/calef.toml` feeds the FO2 delay where the two-point
solve takes FO4's, and `signoff run` shows both catching it.

The findings stage (`python -m calef findings`) reports, and does not gate, where the shipped
library will not predict the silicon. Each finding names a cell, pin, edge or table, the point,
the measured number and what it is set against, in `build/data/findings.csv` (times in ps):

| kind | measured against | a finding where | ranked by |
|---|---|---|---|
| kit-table | the extracted run against each entry of the shipped cell_rise, cell_fall, rise_transition and fall_transition tables | abs(d) / max(5 % of abs(t_kit), 2 ps, 5 % of the input transition) exceeds 1 | that ratio |
| asymmetry | tPHL against tPLH of every pin at FO1 to FO8, extracted and plain | every pin, fan-out and netlist | max(r, 1/r), naming the slower edge |
| monotonic | each step of a shipped table against the entry before it | delay or transition falls along load; transition falls along slew; delay falls along slew where the extracted run does not | the fall in ps |
| pre-layout | extracted against plain FO-n delay, split into junction (devices against plain) and wiring (extracted against devices) | every pin, edge and fan-out that ran on the three netlists | abs(d) in % of the reference |

The 5 % and 2 ps are the arc bound of the locked limits; the slew term's 5 % is config
`[findings]`. The report, `reports/findings.md` with `reports/findings.png`, gives each kind's
count and worst ten, the pin capacitances against the shipped ones, and where inv_2 cell_fall at
1.5 ns and 0.5 fF ranks with and without the slew term. The kit median error stays signoff's
own figure and is not worked out again. The full job writes `reports/`; any other scope (the CI
sample, `--cells`) writes `build/reports/` and prints the cells, pins and netlists it did not run.

The idsat and wires stages set a linear driver model, an RC solver and the Elmore rule against
full transistor runs, because the team routes its rings with real wires. Each cell is taken on
its ring pin: the negative_unate pin and side state with the largest FO4 average of the
extracted fan-out benches (`calef.arcs.ring_pin`, which the rings will use too).

- idsat (`python -m calef idsat`, decks/idsat.sp): a `.dc` sweep of the output node on the
  extracted netlist, with the ring pin at VDD for the pull-down and at 0 for the pull-up and the
  side inputs in the ring state. IDSAT_n is the current at V(Y) = VDD and IDSAT_p at V(Y) = 0;
  R_eq = VDD/(2 IDSAT) (the fan-out paper, Section II.B, equations 5 to 7). R_n drives a falling
  output and R_p a rising one. A current of the wrong sign fails the run.
- Wires: metal1 and metal2, 0.14 um (the minimum width of the kit's Magic DRC, met1.1 and
  met2.1) and 1.0 um wide, 50, 200, 500 and 1000 um long (config `[wires]`). Each wire is drawn
  alone in Magic (decks/wire.tcl), DRC-checked (a wire with an error fails the stage) and
  extracted. C is the wire's own `ext2spice` capacitor. Magic writes a node's lumped
  resistance in whole ohms, so r per um is read from one 10000 um wire of each metal and width.
  Each wire is a ladder of 20 pi sections.
- Networks: each cell, output edge and wire, with a source of R_eq and of R_eq/ln 2 and the
  receiver's Cin (the cell's own ring pin, rise or fall capacitance) at the far end, and the
  same two sources straight into the receiver with no wire; and each bare wire, an ideal step
  onto its near end with the far end open. The 50 % delay is found by the solver
  (calef/wires/mna.py, modified nodal analysis, 2000 fixed trapezoidal steps over twice the far
  node's Elmore delay, the first step as two backward-Euler half steps), by ngspice on the same
  network (decks/wire_rc.sp), by Elmore 0.38 r c L^2 on the bare wires (the fan-out paper,
  Section II.D, equation 14), and by the transistor run (decks/wire_cell.sp): the extracted cell
  driving the ladder into a receiver copy of the cell loaded by one more copy.
- Input edges: the bare wires and the linear networks take an ideal step. Every transistor run,
  with and without a wire, is made twice, under a ramp of the kit grid's first slew (0.01 ns,
  the least of the cell's index_1) and of its middle slew (0.122474 ns), both read from the
  kit's index and 20 % to 80 % times. The step of a transistor run is a thousandth of its
  window, and not a share of the ramp: ngspice cuts its step at each corner of the input's pwl,
  so the short ramp is resolved without a fine step over the whole window. A hand-written deck
  of inv_2 into metal1, 1 um by 1000 um, stepped at a twentieth of the ramp throughout, holds
  the first-slew run of that network within 0.5 % (tests/test_review_cases.py).
- Gates, in the locked signoff/calef.wires.toml, included in `signoff/calef.toml`: `solver`,
  every network within 3 % or 1 ps of ngspice, bare wires and no-wire networks included;
  `elmore`, every bare wire within 5 % of ngspice; `driver`, for each cell and edge the network
  with the most wire capacitance (at least 80 fF) solved with R_eq/ln 2, within 25 % of its
  transistor run under the first slew, the grid's nearest edge to the ideal step of the linear
  source. The `wires` bench, `python -m calef.wires.gates`, prints the three figures as
  `name = number`, each the worst over build/data/wires.csv and every row of the committed
  reports/wires.csv; the wires stage prints the figures of its own build.
- The committed table: CI rebuilds the networks of its sample cells only, so the full job's
  table is committed as reports/wires.csv, one row a network, edge and method, each with the
  SHA-256 of its network's rendered inputs: the linear deck (ladder, r and c, source and load),
  or the transistor deck's first window with the extracted netlist it includes, without the
  machine's paths. Before it judges anything, the bench renders every network of the full job
  again without simulating, from this build's wires, netlists, kit and decks and the committed
  rows' ring pins, R_eq and Cin (`calef.wires.committed`), and fails, naming the network, on a
  missing or extra row, on a checksum that differs from the rendering, and on a fresh row whose
  checksum differs from the committed one. `make test` therefore extracts all six cells
  (seconds). A change to the decks, the ladder writer, the wire extraction, a netlist or the
  sample cells' R_eq or Cin fails CI until the full job is run again and its table committed.
- Faults: `elmore_factor` (0.69 in place of 0.38) fails `spec:elmore` and `dropped_node_cap`
  (the solver's stamp loop skips the far node) fails `spec:solver`; each `[[fault]]` entry
  re-runs the wires stage of the CI sample in signoff's copy. tests/test_faults.py applies each
  patch to a copy as well.

Findings beside the gates, reported and not gated: the solver with the specified R_eq source
against the transistor runs, with the R_eq/ln 2 source beside it, under the middle slew; and a
second model, the transistor run with no wire (same cell, edge and slew) plus the wire's part
of the R_eq/ln 2 network (that network less the same source into the receiver alone), against
the transistor run of the wire under each slew (`calef.wires.second`).

The full job writes `reports/wires.md`, `reports/wires.png` and `reports/wires.csv` (r and c,
the drivers and both slews, the delays of every network, the gates, the driver check at the
first slew, the R_eq, R_eq/ln 2 and second-model errors at the middle slew and the second model
at the first, and the close-versus-wide comparison of the fan-out paper, Section VIII, Table V,
on the middle-slew runs); any other scope writes `build/reports/` and prints the cells it did
not run. CI runs the CI sample.

## Rings

The rings stage (`python -m calef rings`, after the wires stage and the merge) predicts the
period of ring oscillators of these cells built as below, and simulates the same rings. A ring
is N stages of one cell on its ring pin, the side pins tied to a rail in one inverting state of
that pin, each stage driving the next and FO - 1 dummy copies at the far end of its wire, their
outputs open. The stages are joined by 200 um of metal1 at the close (0.14 um) or the wide
(1 um) width, each wire the wires stage's ladder of 20 pi sections. Every cell gets N = 5 in
every inverting state of its ring pin and N = 11 in the slowest, each at FO1 and FO4 and with
both wires (config `[rings]`): 56 rings. The builder refuses, naming the pin, an even or short N
and a state under which the ring would not invert (mux2i_1 S with A0 = 1, A1 = 0). The laps are
held to 10 % on these rings, whose wires are 200 um. Rings with 1000 um of close metal1 in place
of 200 um were built, simulated and timed the same way on the committed Liberty in a run outside
the full job, whose decks and figures are not committed, with every load within max_capacitance
and every edge within 1.5 ns. nand2_4's ring on B (A = 1, N = 5, FO4) failed, its lap more than
10 % fast; the rings of inv_2, o21ai_2 and a22oi_1 held. A team whose rings use longer wires
reads the lap with that caveat.

| figure | made by | how |
|---|---|---|
| ngspice period | decks/ring.sp | the extracted cells and the ladders, started by `.ic`; the mean of five periods of stage 1's input after the first three; a ring with too few crossings (after two doublings of its window) or whose periods spread by more than 1 % fails with its deck's path |
| ngspice tPLH, tPHL | decks/ring.sp | one stage, from stage 1's input to stage 2's, mean over the same periods |
| STA period | decks/lap.tcl | the cut lap (Verilog of stages 1 to N and a copy of stage 1's load, SPEF of the same ladders, side pins tied by 1'b0 and 1'b1) on the project Liberty; the input transition is set to the lap's own output transition until it moves less than 1 %, at most five times; the lap delay of a rising and a falling start, summed |
| STA tPLH, tPHL | decks/lap.tcl | the arrival at stage 2's input |
| view period | decks/lap.tcl | the same lap on the ring's state view of the project Liberty (below) |
| kit period | decks/lap.tcl | the same lap on the kit's shipped Liberty |

Every lap writes its SDF (`write_sdf`), which a fresh OpenSTA reads back with no SPEF; the
annotated lap must give the same period within 1e-4 ns, and any OpenSTA warning or error, in
reading the Liberty, the SPEF or the SDF, fails the ring. The Liberty writer gives each state
group its `sdf_cond`, so that write_sdf keeps the state groups apart, and writes a pin's default
group after its state groups, because OpenSTA writes an instance's IOPATHs in the reverse order
of the groups and a later IOPATH overrides an earlier one on reading.

Because OpenSTA 3.1.0 passes on from the output the largest slew over every group of the driven
pin where the side pins are tied (the nldm stage, under Commands), a ring in a fast state is
timed with a slower state's edge. Each lap therefore runs a second time on the ring's state
view: the project Liberty in which the ring cell's timing groups from the ring pin are reduced
to the one whose `when` holds under the ring's ties (the pin's only group where it has one
state), every other cell and pin left as it is. The view is read and written through the merge's
own Liberty reader and writer (`calef.liberty.view`), never by editing text, and is refused,
naming the cell, pin and state, for a pin the cell lacks, a state under which the output does
not follow the pin, a garbled state and a state that no group covers. The rings stage writes
each view to build/lib/views/.

The gate, in the locked signoff/calef.rings.toml: `ring_laps`, every lap on the project Liberty
and on the ring's state view within 10 % of ngspice. The `rings` bench (`python -m
calef.rings.gates`) prints `worst_lap_error_pct` over both laps of build/data/rings.csv and of
every row of the committed reports/rings.csv. Before it judges, it renders every ring of the
full job again without simulating (`calef.rings.committed`) and fails, naming the ring, on a
missing or extra row and on a checksum that differs from the rendering or from the fresh build's
row; a row whose error or frequency does not follow from its own periods and delays fails as it
is read. A row's checksum is the SHA-256 of the ring's rendered inputs: the ngspice deck with
its ladders and first window, the extracted netlist, the lap's Verilog and SPEF, decks/lap.tcl
with its settings and the digests of the project Liberty, the ring's state view and the kit
Liberty (comments left out), without the machine's paths. CI builds the inv_2 rings at N = 5
(FO1 and FO4, both wires), and the FO1 close ring at N = 5 of a22oi_1 in each of its three
states and of mux2i_1 (config `[ci] rings`). The fault `lap_at_stage_pin` reads each lap delay
at stage 2's input and fails `spec:ring_laps`. The fault `view_keeps_default` keeps a pin's
default group in its state views; because each view enters its ring's checksum, the `rings`
bench refuses the committed rows of the changed views ("checksum differs") before it judges a
lap, and tests/test_faults.py times the changed view's lap past the ring bound.

The full job writes `reports/rings.csv`, `reports/rings.md` and `reports/rings.png`; any other
scope writes build/data/rings.csv and `build/reports/`. A team whose own ring or path ties the
side pins of a cell in its netlist (1'b0, 1'b1) writes the state view for it from the committed
library, here for a22oi_1 driven on A1 with A2 = 1 and B1 = B2 = 0, and reads it in place of the
project Liberty:

    .venv/bin/python -m calef.liberty.view --cell a22oi_1 --pin A1 --when 'A2&!B1&!B2' \
        --lib liberty/calef_sky130hd_tt.lib --out a22oi_1_A1.lib

`--when` takes the state as a Liberty `when` (empty for a cell of one input); without `--out`
the view is written to build/lib/views/.

## Timed paths

Every extracted fan-out bench is also a timed path: the bench input `a`, driven by the ramp of
the kit grid's middle slew, through the shaping stage and the cell under test to the cell's
output, with the shaping stage's n - 1 dummies and the cell's n loads, each loaded by one more
copy. The paths stage (`python -m calef paths`, after the fan-out stage and the merge) times
each bench on OpenSTA and sets it beside ngspice, for every pin of the cells in the side state
the fan-out stage kept for each timing_sense, FO1 to FO8, both edges (17 decks and 272 paths in
the full job).

| figure | made by | how |
|---|---|---|
| ngspice path | decks/fanout.sp | `path_rise` and `path_fall`, measured in the fan-out deck's own run: from `a` at its input threshold to the cell's output at its output threshold; both stages have the pin's sense, so the output takes `a`'s edge |
| ngspice cell | decks/fanout.sp | tPLH or tPHL of the same bench, from the shaping stage's output to the cell's |
| STA path | decks/path.tcl | Verilog of the deck's eight benches with the deck's instance names, the side pins tied by 1'b0 and 1'b1, no wires; `set_input_transition` of the ramp on every input; the arrival at the cell's output for a rise and a fall at `a`, on the project Liberty |
| STA cell | decks/path.tcl | that arrival less the arrival at the shaping stage's output |
| kit path | decks/path.tcl | the same path on the kit's shipped Liberty |

Any OpenSTA warning or error, a missing path or pin, or an edge at the shaping stage or the
cell's output that does not follow the pin's sense fails the deck, naming its log. A bench
whose ngspice path measure failed fails the fan-out stage with its deck's path.

The gate, in the locked signoff/calef.paths.toml: `timed_paths`, every path on the project
Liberty within 10 % of ngspice. The bound is held on these benches, FO1 to FO8, and not on every
pin past them. The same benches at FO12, FO16 and FO24 were timed on the committed Liberty and
simulated in a run outside the full job, whose decks and figures are not committed, with every
load within the driver's max_capacitance and every edge within 1.5 ns. Every path held at FO12.
The rising paths of mux2i_1 A0 (A1 = 1, S = 0) at FO16 and FO24, mux2i_1 A1 (A0 = 1, S = 1) at
FO16, o21ai_2 A2 (A1 = 0, B1 = 1) at FO24 and nand2_4 B (A = 1) at FO24 failed, more than 10 %
fast. A path with more loads than FO8 on these pins is not covered. The `paths` bench (`python
-m calef.paths.gates`) prints `worst_path_error_pct` over build/data/paths.csv and every row of
the committed reports/paths.csv. Before it judges, it renders every deck of the full job again
without simulating (`calef.paths.committed`), in the side states the committed rows hold, and
fails, naming the bench, on a missing or extra row, on a pin sense without rows, and on a
checksum that differs from the rendering or from the fresh build's row. A row's checksum is the
SHA-256 of its deck's rendered inputs: the fan-out deck in its first window (written in the row
as `window_ns`), the extracted netlist, the Verilog, decks/path.tcl with its settings and the
digests of the project and kit Liberty, without the machine's paths. CI times the benches of its
sample cells. The fault `path_edges_swapped` sets each STA path beside ngspice's path of the
other edge and fails `spec:timed_paths`.

The full job writes `reports/paths.csv`, `reports/paths.md` and `reports/paths.png`; any other
scope writes build/data/paths.csv and `build/reports/`.

## Where things are

    config/sky130hd.toml   kit, corner, cells, grids, fan-outs: the one place for numbers
    calef/                 the stages, one module each (python -m calef STAGE); calef/fit the fits,
                           calef/findings the findings, calef/wires the wire networks, calef/rings the rings
    decks/                 SPICE deck templates, Magic Tcl, OpenSTA Tcl, Yosys scripts
    signoff/               calef.toml, the locked calef.limits.toml and part files, and pending
    liberty/               the committed Liberty: the merged library and liberty/cells/CELL.lib
                           (generated; each file's first line names the generator)
    reports/               short reports, each naming its run
    doc/design_review.rst  the review table: each review case, its severity, fix and the test or run
    tests/                 pytest; tests/cases holds inputs written here, tests/faults the planted bugs

## Figures

The figures below come from the full job (`make`, then `signoff run signoff/calef.toml` and
`python -m calef report`) on a clean clone of commit ba40c7a on 2026-12-20. Its Liberty tables
are byte-identical to those of the run before (commit 13606dd); the files differ only in the
index that every `lu_table_template` now carries. The fan-out figures moved by at most 1.7 %
(mux2i_1 S fall slew at FO1 on the plain netlist, 41.10 ps to 41.81 ps) and the delays by at
most 0.5 %, because the windows, and with them the time steps, are sized by the new rule.
`reports/` holds the rest. The state groups came later: the Liberty in `liberty/`,
`reports/nldm.md` and the two sign-off figures below come from the full job on a clean clone
of commit 15b2667 on 2026-12-20, whose default groups are identical to the run before, and whose
fan-out, fit, findings and wires figures did not change.

- Kit median error of delays and slews, tt, extracted (signoff `reference`, at most 10 %):
  3.92 % over 16154 table entries of the six cells (kit_median_error_tt_extracted_pct, run of
  15b2667). signoff 1.6c compares every timing group with the kit's table of the same arc,
  the 19 state groups included, so 8458 of these entries are state groups; before them, at
  ba40c7a, it was 3.40 % over 7696 entries, and inv_2 lay furthest from the kit, at 5.11 %.
  `reports/fanout.md` prints the figure again from the last sign-off run of its build.
- signoff `arcs` (run of 15b2667): 304 of 304 items within 5 % or 2 ps, 152 of them on the
  state groups (each judged against its own state; the worst is a22oi_1 A2 in A1&!B1&!B2, rise
  slew between grid points, +1.98 ps, +2.2 %); `lock`, `liberty`, `logic`, `rebuilt` and `faults`
  (the wrong-pin Cin fault and the FO2-for-FO4 fault caught) pass. Its last line was SIGNOFF PASS.
- Direct runs between grid points: `reports/nldm.md` (CALEF's own centre runs, worst 0.50 of
  the arc bound) and signoff's `arcs` check. No arc missed, so none is left out of the library.
- Side states (`reports/nldm.md`, at the centre of the kit's index): the largest spread
  between a pin's fastest and slowest state is, for a22oi_1, B2 cell_rise, 64.62 ps (+34.7 %
  over the fastest, B1 = 1 with A1 = A2 = 0) and B1 rise_transition, 71.11 ps (+46.3 %); for
  o21ai_2, B1 cell_fall, 18.96 ps (+28.0 %); for mux2i_1, A0 cell_rise, 29.89 ps (+16.9 %).
  With B1 = B2 = 0, a22oi_1's cell_rise from A1 is 204.11 ps, and its default group gives
  257.17 ps (+26.0 %).
- Timed paths (`reports/paths.md`, `reports/paths.csv` and `reports/paths.png`, from the full
  job, `make`, on a clean clone of commit 75a51ff on 2026-12-20; `signoff run` on that build
  ended SIGNOFF PASS with `spec` 5 of 5, timed_paths 7.486 and ring_laps 8.515, `faults` 6 of 6,
  `arcs` 304 of 304 and the kit median error unchanged at 3.92 %): all 272 paths on the project
  Liberty, FO1 to FO8, lie within -7.49 % to +5.1 % of ngspice (bound 10 %); the worst is
  mux2i_1 A0 with A1 = 1, S = 0, FO8, rise, 558.3 ps against 603.5 ps. By cell, the worst path
  and its error from FO1 to FO8: inv_2 A rise +5.1 % to -1.0 %; nand2_4 B rise -0.7 % to -5.6 %;
  nor3_1 B rise +4.1 % to +1.5 % (worst +4.9 % at FO2); a22oi_1 B2 rise -2.9 % to -6.5 %;
  o21ai_2 A2 rise -0.7 % to -6.0 %; mux2i_1 A0 rise -3.3 % to -7.5 %. The error falls with
  fan-out on every pin but mux2i_1 S with A0 = 1, A1 = 0, whose fall path rises from +1.2 % to
  +4.2 %. The kit's Liberty lies within -18.4 % (nor3_1 B, FO8, fall) of the same paths.
- Cin (full job of 75a51ff): the charge to the end of the input ramp lies within -9.7 % (nor3_1
  C fall) to +6.2 % (nor3_1 B rise) of the kit's pin capacitances, where the charge from rest to
  rest lay above every shipped fall capacitance by 7.9 % to 23.9 %. The definition was chosen
  on one fan-out run of the six cells with the path measures (this change before the window
  rule took the deck's own kind) and on the committed ring periods of e967e2d, with a Liberty
  built from each: rest to rest gave paths within +10.6 % (mux2i_1 S, FO8, fall) and laps
  within -6.19 %; the charge to the pin's own 50 % point, paths within -12.8 % (nand2_4 A,
  FO8, rise); the charge to the end of the ramp, paths within -7.49 % and laps within -8.51 %.
  The last was taken, as the only one to hold both within 10 %.
- Input capacitance of every pin and the closest pair of pins of each cell: `reports/cin.md`.
  On the extracted netlist the second method agrees with the Cin bench's charge from rest to
  rest within 0.80 % on every pin, edge and fan-out but one, nor3_1 C falling (+1.47 % to
  +1.55 %). At the checked point, mux2i_1 A0 at FO4, it gives 2.4422 fF rising and 2.4421 fF
  falling against 2.4425 fF and 2.4385 fF from the Cin bench (-0.01 % and +0.15 %, bound 1 %;
  full job of 75a51ff).
- Mapping (`make map`): map_design.v maps onto inv_2 5, nand2_4 8, nor3_1 1, a22oi_1 1,
  o21ai_2 4 and mux2i_1 1, 20 cells and 166.41 um², and the mapped netlist is proved equal to
  its source over its 7 inputs and 8 outputs. ABC printed its notice of a library without a
  buffer twice.
- Logical effort (`reports/fit.md`): inv_2 on the extracted netlist gives tau 18.80 ps and
  p 0.92 for the average edge by the two-point solve, 19.86 ps and 0.74 by the least-squares
  line. Of 102 extracted fits (17 pins and side states, 3 edges, 2 methods), one misses 5 % at
  FO7: nand2_4 A rise, two-point, -5.1 %. The largest held-out error is -6.1 % (the same fit
  at FO8).
- Findings (`reports/findings.md`; reported, not gates), the worst of each kind:
  - kit tables: 1039 of 3332 shipped entries exceed the scaled bound; the worst is nor3_1 C
    rise_transition at 0.0531 ns and 0.5 fF, 108.72 ps in the run against 85.30 ps in the kit
    (+23.4 ps, +27.4 %, rank 5.49). inv_2 cell_fall at 1.5 ns and 0.5 fF ranks 0.34 (place
    2010) with the slew term and 12.59 (place 3) without it.
  - asymmetry: tPHL/tPLH is below 1, so tPLH is the slower edge, on every pin and fan-out but
    one (o21ai_2 B1 at FO1 on the plain netlist, 1.036); the worst is nor3_1 A at FO1, 0.389 on
    the plain netlist and 0.409 on the extracted one (rank 2.57 and 2.44).
  - monotonic: no shipped row falls along load. 331 steps fall along slew, all but 10 of them
    in transition tables; the largest is nand2_4 A cell_fall at 16.3 fF, 124.09 ps at 0.65 ns
    to 117.64 ps at 1.5 ns, where the extracted run rises. 33 delay falls along slew are shared
    by the runs and are not findings.
  - pre-layout: the largest error is a22oi_1 B1 tPHL at FO1, 44.53 ps on the plain netlist
    against 77.45 ps extracted (+73.9 %), of which junction +12.2 ps and wiring +20.7 ps.
    The largest wiring part is nor3_1 B tPHL at FO8, +92.2 ps (+41.6 % of the devices run).
  - Pin capacitance (full job of 75a51ff): the Cin bench lies within -9.7 % (nor3_1 C fall)
    to +6.2 % (nor3_1 B rise) of the kit's.
- Wires (`reports/wires.md` and `reports/wires.csv`, from the full job, `make`, on a clean clone
  of commit b4f13ba on 2026-12-20; its idsat and wires stages took 0.11 and 4.17 core-minutes,
  against 0.09 and 2.17 at d62ea9c, before the first-slew runs): the solver's worst figure is
  0.00018 of its allowance of 3 % or 1 ps (nand2_4 fall, R_eq source, metal2 0.14 um by
  1000 um), and the Elmore estimate lies +0.33 % to +0.34 % from ngspice on every bare wire
  (bound 5 %). The `driver` figure of each cell and edge on metal1, 1 um by 1000 um (107 fF),
  under the first slew (fall, rise): inv_2 -8.7 % and -12.2 %, nand2_4 -14.1 % and -20.1 %,
  nor3_1 -11.0 % and -8.5 %, a22oi_1 -10.6 % and -12.0 %, o21ai_2 -13.1 % and -14.0 %,
  mux2i_1 -9.0 % and -10.1 %; the worst is 20.08 % (nand2_4 rise, bound 25 %). Under the
  middle slew the same networks miss by up to -33.6 % (nand2_4 rise), as case U3 records. The
  R_eq source itself misses every middle-slew run by -37.6 % to -85.2 %, and R_eq/ln 2 by
  -10.0 % to -78.8 %. The second model lies within -22.3 % (inv_2 fall, metal2 1 um by 200 um)
  to +2.4 % of the middle-slew runs and within -8.3 % (inv_2 rise, metal1 1 um by 500 um) to
  +6.7 % of the first-slew runs. The wide wire is slower than the close one for every cell,
  metal and length, by +1.5 % (nand2_4, metal2, 50 um) to +21.7 % (nor3_1, metal1, 1000 um),
  where the fan-out paper found the wide wire 27 % faster: the cells' R_eq of 1.3 kOhm to
  22 kOhm outweighs the wire's 6 to 893 ohm, so the wide wire's added capacitance costs more
  than its lower resistance saves. The full job of b4f13ba took 90.6 core-minutes (15.1
  minutes on 8 cores); its Liberty is byte-identical to the committed files.
- Cost: the full job took 57.5 core-minutes (9.2 minutes on 8 cores). The fan-out stage took
  30.9 core-minutes, and none of its 70 decks ran again. The same stage at commit 7182fe6, run
  alone on that commit's full build, took 46.1 core-minutes, and 51 of its 70 decks ran again
  with a doubled window (4 of them twice). CPU time on this machine varies by up to a factor
  of two between runs of the same work, and more where other jobs share the cores.
- State groups' cost: they add 3887 ngspice runs to the nldm stage's 8876 (a22oi_1 2102,
  o21ai_2 1139, mux2i_1 646). In the full job of 15b2667 the nldm stage took 37.0
  core-minutes (6.5 minutes on 8 cores), against 26.9 (4.3 minutes) in the full job of d62ea9c,
  and the whole job 80.6 core-minutes (13.9 minutes), against 63.6 (10.4 minutes); its fan-out
  stage, whose work did not change, took 38.3 core-minutes against 31.9.
- Rings (`reports/rings.md`, `reports/rings.csv` and `reports/rings.png`, from the full job,
  `make`, on a clean clone of commit e967e2d on 2026-12-20; its rings stage took 41.6
  core-minutes, 6.7 minutes on 8 cores, and no ring ran again with a doubled window): all 56
  laps on the project Liberty, with 200 um wires, lie within -6.19 % to +3.61 % of ngspice
  (bound 10 %); the worst is nand2_4 on B, N = 11, FO4, close wire, 3675.5 ps against 3918.2 ps.
  By cell: inv_2 -5.5 % to -4.3 %, nand2_4 -6.2 % to -4.6 %, nor3_1 +0.4 % to +1.8 %, a22oi_1
  -1.4 % to +3.6 %, o21ai_2 -0.6 % to +0.4 %, mux2i_1 -2.4 % to -0.5 %. The same laps on the
  kit's Liberty lie within -17.8 % (inv_2, N = 11, FO4, close wire) to +10.4 % (a22oi_1 with
  B1 = B2 = 0, N = 5, FO1, close wire). The largest stage arc error is a22oi_1's tPHL with
  B1 = B2 = 0 at N = 5, FO4, close wire, +10.6 % (373.2 ps against 337.4 ps), where the lap is
  +3.6 %; nand2_4's tPLH lies -8.1 % to -10.4 %. a22oi_1's three states spread its period by
  17.3 % to 17.8 % (N = 5), and the kit's Liberty, whose a22oi_1 arcs have no state, gives one
  period for all three. The Liberty of e967e2d differs from that of 15b2667 only in each state
  group's `sdf_cond` and in the order of a pin's groups; `signoff run` on that build ended
  SIGNOFF PASS with `spec` 4 of 4 (ring_laps 6.195), `faults` 5 of 5 and the kit median error
  unchanged at 3.92 %. With Cin to the end of the ramp (full job of 75a51ff), the laps lie
  within -8.51 % (the same nand2_4 ring, 3584.6 ps) to +2.84 %, and the largest stage arc error
  is nand2_4's tPLH, -11.7 % (N = 11, FO4, close wire).
- State views (`reports/rings.*` now come from the rings stage run alone, `python -m calef rings`,
  at commit c8c4e79 on 2026-12-21, on the build of a full job, `make`, on a clone of 435bef8
  whose Liberty files are byte-identical to `liberty/`; the stage took 48.0 core-minutes, 7.6
  minutes on 8 cores, and the same stage at 2ca6c5b gave the same figures in 36.1; rings.md and
  rings.png were written again from that run's table by the report of 27dab67): every lap
  on its ring's state view lies within -8.51 % to +1.37 % of ngspice (bound 10 %), and every
  lap on the project Liberty as before, -8.51 % to +2.84 %. The two laps differ only in the
  a22oi_1 rings in the two faster states of A2, where OpenSTA 3.1.0 passes on the slowest
  state's slew: with B1 = B2 = 0 the project Liberty's lap is 5.6 % to 5.8 % above the view's
  (+1.4 % to +2.8 % against ngspice on the project Liberty, -2.8 % to -3.9 % on the view), and
  with B1 = 0, B2 = 1 0.6 % to 0.9 % above it. In a22oi_1's slowest state, in mux2i_1 S's
  inverting state and on the one-state ring pins of the other cells the two laps are equal.
  With the fault `view_keeps_default`, the CI ring of a22oi_1 with B1 = B2 = 0 (N = 5, FO1,
  close wire) laps in 3949.3 ps on its view against 3383.2 ps in ngspice (+16.7 %; the lap
  timed on the CI sample's build of 2ca6c5b).
- CI cost with the state views: `.ci/run` on a clean clone of commit c333904 with an empty HOME
  took 43.4 core-minutes (11.5 minutes on 8 cores): nldm 15.0, fanout 9.1, wires 1.7, rings
  1.1 (its eight rings, each lap now also on its state view), paths 0.31, signoff with its seven
  fault copies 9.4 (the fault `view_keeps_default` re-runs the CI rings in its copy), pytest
  4.9 (984 passed and the two listed expected failures). `signoff run` ended SIGNOFF PASS with
  `spec` 5 of 5 (ring_laps 8.515, timed_paths 7.486) and `faults` 7 of 7.
- CI cost with the timed paths included: `.ci/run` on a clean clone of commit e877bca with an
  empty HOME took 47.7 core-minutes (12.5 minutes on 8 cores): nldm 18.7, fanout 11.1, wires
  2.1, rings 1.1, the paths stage 0.30 (its 9 decks, 144 paths), signoff with its six fault
  copies 8.0 (the path fault re-times the CI benches in its copy), pytest 4.5 (947 passed and
  the two listed expected failures). `signoff run` ended SIGNOFF PASS with `spec` 5 of 5 and
  `faults` 6 of 6. The full job of 75a51ff took 130.9 core-minutes (22.8 minutes on 8 cores),
  of which the paths stage 0.42.
- CI cost with the rings part included: `.ci/run` on a clean clone of commit b471ade with an
  empty HOME took 43.3 core-minutes (11.3 minutes on 8 cores): nldm 18.0, fanout 10.2, wires
  1.8, the rings stage 1.0 (its eight rings), signoff with its five fault copies 6.3 (the
  ring fault re-runs the CI rings in its copy), pytest 4.1 (836 passed and the two listed
  expected failures). `signoff run` ended SIGNOFF PASS with `spec` 4 of 4 and `faults` 5 of 5.
- CI cost with the wires part included: `.ci/run` on a clean clone of commit 7e88292 with an
  empty HOME took 42.1 core-minutes (11.6 minutes on 8 cores): nldm 16.4, fanout 11.4, the
  wires stage 2.1 (its first-slew runs double its transistor decks, 102 for the sample), signoff
  with its four fault copies 5.8 (the two wire faults re-run the wires stage), pytest 4.5 (755
  passed and the one listed expected failure). `signoff run` ended SIGNOFF PASS with `spec` 3 of
  3 and `faults` 4 of 4. On 2 cores that is about 21 minutes.
- CI cost with the state groups: `.ci/run` on a clean clone of commit 4302066 with an empty
  HOME took 29.5 core-minutes (7.6 minutes on 8 cores): nldm 12.7, fanout 10.3, signoff 1.2,
  pytest 2.2 (651 passed and the one listed expected failure); SIGNOFF PASS. Its nldm stage
  made 7466 ngspice runs for the three sample cells, against 4718 without the state groups,
  and took 12.7 core-minutes, against 10.7 and 13.0 in the two runs below: on this machine the
  CPU time of a stage does not follow its count of runs closely.
- CI cost: `.ci/run` on a clean clone of commit 5ae887b with an empty HOME took 31.7
  core-minutes (8.0 minutes on 8 cores): nldm 13.0, fanout 12.1, the idsat stage 0.08, the
  wires stage 1.3, signoff with its two fault copies 1.1, pytest 2.2 (622 passed and the one
  listed expected failure), the rest 1.8. On 2 cores that is about 16 minutes. Its last
  `signoff run` line was SIGNOFF PASS. The run of commit ebd43d0, with the wires part file
  included, took 29.1 core-minutes, of which signoff with four fault copies 3.7 (the two wire
  faults re-run the wires stage), and ended SIGNOFF FAIL on the `driver` row alone (inv_2
  fall, 25.33 %). CPU time on this machine varies between runs of the same work (nldm 10.7
  and 13.0 core-minutes in these two).
