# CALEF

CALEF checks the sky130_fd_sc_hd library against its own layout-extracted transistor netlists,
through logical effort, for a shuttle team whose silicon carries ring oscillators. It
re-extracts each cell with Magic, simulates it with ngspice, writes NLDM Liberty that OpenSTA
and Yosys read, and reports where the shipped tables disagree, so that the team knows, stage by
stage, whether the library predicts what they will measure.

Release 1 covers the kit sky130A at the tt corner (1.80 V, 25 C) and six cells: inv_2, nand2_4,
nor3_1, a22oi_1, o21ai_2 and mux2i_1. All six are built through extraction, Cin, NLDM tables,
Liberty and fan-out benches FO1 to FO8 on three netlist kinds. Everything not built yet, and
every figure not met, stands in `signoff/pending`, one row each, with its reason.

## Commands

On a fresh clone, with `PDK_ROOT` pointing at the kits:

    make          # the main job: kit stage, extraction, cin, nldm, fanout, Liberty, reports
    make test     # the fixed CI sample, then `signoff run signoff/calef.toml`, then pytest

Each sets up what it needs on first use (a venv in `.venv` with the Python packages). `make
STAGE` runs one stage (kit, extract, cin, nldm, fanout, liberty, merge, report); `J=N` sets the
workers. `make commit-lib` copies the built Liberty of a full build to `liberty/` (the merged
library) and `liberty/cells/` (one file a cell).

`make test` builds the fixed CI sample of config `[ci]`: inv_2, a22oi_1 and mux2i_1 through
Cin, NLDM and their per-cell Liberty, and fan-out benches on every pin of theirs on the
extracted netlist, with the plain and devices kinds on one pin of each. The merge takes these
fresh files and the committed `liberty/cells/` files of the other three cells, so `signoff run`
judges all six cells on every landing, and `[[rebuilt]]` compares each fresh sample file with
its committed copy. `.ci/run` installs what it uses, runs `make test`, prints `signoff/pending`
and the core-minutes of each stage.

## Tools it needs

| tool | version here | use |
|---|---|---|
| ngspice | 45 | every number, batch mode, one thread a run |
| Magic | 8.3 | C-only extraction of each cell from the kit's .mag |
| OpenSTA (`sta`) | 3.1 | reads the written Liberty; limit checks in tests |
| Yosys | 0.69 | reads the written Liberty (through signoff) |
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

## Where things are

    config/sky130hd.toml   kit, corner, cells, grids, fan-outs: the one place for numbers
    calef/                 the stages, one module each (python -m calef STAGE)
    decks/                 SPICE deck templates, Magic Tcl, OpenSTA Tcl
    signoff/               calef.toml, the locked calef.limits.toml, and pending
    liberty/               the committed Liberty: the merged library and liberty/cells/CELL.lib
                           (generated; each file's first line names the generator)
    reports/               short reports, each naming its run
    doc/design_review.rst  the review table: each review case, its severity, fix and the test or run
    tests/                 pytest; tests/cases holds inputs written here, tests/faults the planted bugs

## Figures

The figures below come from the full job (`make`, then `signoff run signoff/calef.toml` and
`python -m calef report`) on a clean clone of commit 35abb1a on 2026-12-20; the reports were
rendered again at commit 190a2d5, which changed only how a report names its commit. `reports/`
holds the rest.

- Kit median error of delays and slews, tt, extracted (signoff `reference`, at most 10 %):
  3.40 % over 7696 table entries of the six cells (kit_median_error_tt_extracted_pct);
  inv_2 lies furthest from the kit, at 5.11 %. `reports/fanout.md` prints the figure again
  from the last sign-off run of its build.
- signoff `arcs`: 152 of 152 items within 5 % or 2 ps; `liberty`, `logic`, `rebuilt` and
  `faults` (the wrong-pin Cin fault caught) pass. Its last line was SIGNOFF PASS.
- Direct runs between grid points: `reports/nldm.md` (CALEF's own centre runs, worst 0.50 of
  the arc bound) and signoff's `arcs` check. No arc missed, so none is left out of the library.
- Input capacitance of every pin and the closest pair of pins of each cell: `reports/cin.md`.
- Cost: the full job took 77.0 core-minutes (12.1 minutes on 8 cores). `.ci/run` on a clean
  clone of commit 6e3ac11 took 29.3 core-minutes (5.8 minutes on 8 cores): nldm 9.1, fanout
  18.1, signoff with its fault copy 0.4, pytest 0.6, the rest 1.0. On 2 cores that is about
  15 minutes.
