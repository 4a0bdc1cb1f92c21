# CALEF: `make` runs the main job; `make test` builds the fixed CI sample, runs
# `signoff run signoff/calef.toml` and pytest. `make STAGE` runs one stage.
# J=N sets the workers (default: the cores). Each stage's wall and CPU time is appended
# to build/times.txt (stage, wall s, user s, sys s), which .ci/run prints as core-minutes.

PYTHON ?= python3
PY := .venv/bin/python
CALEF = $(PY) -m calef $(if $(J),-j $(J)) --cells $(CELLS)
CELLS ?= built
CORNER ?= tt
LIB := build/lib/calef_sky130hd_$(CORNER).lib
TIME_AS = mkdir -p build && /usr/bin/time -a -o build/times.txt -f "$(1) %e %U %S"
TIMED = $(call TIME_AS,$(notdir $@))
SRC := $(wildcard calef/*.py calef/*/*.py) config/sky130hd.toml

.PHONY: all test kit extract cin nldm fanout fit findings idsat wires rings paths liberty merge map report signoff pytest check-cin check-fit commit-lib clean
all: $(LIB) reports/fanout.md build/stamps/fit build/stamps/findings build/stamps/map build/stamps/wires build/stamps/rings build/stamps/paths

.venv/stamp: pyproject.toml
	$(PYTHON) -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@

build/kit/$(CORNER).json: .venv/stamp calef/kit.py config/sky130hd.toml
	$(TIMED) $(CALEF) kit --corner $(CORNER)

# every mission cell, whatever the scope: the committed wire rows' checksums cover each netlist
build/stamps/extract: .venv/stamp build/kit/$(CORNER).json decks/extract.tcl calef/netlists.py
	$(TIMED) $(PY) -m calef $(if $(J),-j $(J)) --cells built extract && mkdir -p build/stamps && touch $@

build/stamps/cin: build/stamps/extract decks/cin.sp $(SRC)
	$(TIMED) $(CALEF) cin --corner $(CORNER) && touch $@

build/stamps/nldm: build/stamps/extract decks/nldm.sp $(SRC)
	$(TIMED) $(CALEF) nldm --corner $(CORNER) && touch $@

# the fan-out windows are sized from the cell's own NLDM tables
build/stamps/fanout: build/stamps/cin build/stamps/nldm decks/fanout.sp $(SRC)
	$(TIMED) $(CALEF) fanout --corner $(CORNER) && touch $@

# the full job writes reports/fit.md, fit.csv and the figures; any other scope writes build/reports/
build/stamps/fit: build/stamps/fanout $(SRC)
	$(TIMED) $(CALEF) fit --corner $(CORNER) && touch $@

# the full job writes reports/findings.md and findings.png; any other scope writes build/reports/
build/stamps/findings: build/stamps/nldm build/stamps/fit $(SRC)
	$(TIMED) $(CALEF) findings --corner $(CORNER) && touch $@

# the ring pin is the one with the largest FO4 average of the fan-out benches
build/stamps/idsat: build/stamps/fanout decks/idsat.sp $(SRC)
	$(TIMED) $(CALEF) idsat --corner $(CORNER) && touch $@

# the full job writes reports/wires.md and wires.png; any other scope writes build/reports/
build/stamps/wires: build/stamps/idsat build/stamps/cin decks/wire.tcl decks/wire_rc.sp decks/wire_cell.sp $(SRC)
	$(TIMED) $(CALEF) wires --corner $(CORNER) && touch $@

# the full job writes reports/rings.csv, rings.md and rings.png; any other scope writes build/
build/stamps/rings: $(LIB) build/stamps/wires decks/ring.sp decks/lap.tcl $(SRC)
	$(TIMED) $(CALEF) rings --corner $(CORNER) && touch $@

# the full job writes reports/paths.csv, paths.md and paths.png; any other scope writes build/
build/stamps/paths: $(LIB) build/stamps/fanout decks/fanout.sp decks/path.tcl $(SRC)
	$(TIMED) $(CALEF) paths --corner $(CORNER) && touch $@

build/stamps/liberty: build/stamps/cin build/stamps/nldm $(SRC)
	$(TIMED) $(CALEF) liberty --corner $(CORNER) && touch $@

$(LIB): build/stamps/liberty
	$(TIMED) $(CALEF) merge --corner $(CORNER)

build/stamps/map: $(LIB) decks/map.ys decks/prove.ys tests/cases/map_design.v $(SRC)
	$(TIMED) $(CALEF) map --corner $(CORNER) && mkdir -p build/stamps && touch $@

reports/fanout.md: build/stamps/fanout build/stamps/nldm
	$(TIMED) $(CALEF) report --corner $(CORNER)

kit: build/kit/$(CORNER).json
extract: build/stamps/extract
cin: build/stamps/cin
nldm: build/stamps/nldm
fanout: build/stamps/fanout
fit: build/stamps/fit
findings: build/stamps/findings
idsat: build/stamps/idsat
wires: build/stamps/wires
rings: build/stamps/rings
paths: build/stamps/paths
liberty: build/stamps/liberty
merge: $(LIB)
map: build/stamps/map
report: reports/fanout.md

# The fixed CI sample (config [ci]), sign-off, then the tests, which run even where sign-off
# fails; signoff's last line decides.
test: CELLS = ci
test:
	$(MAKE) CELLS=ci $(LIB) build/stamps/fit build/stamps/findings build/stamps/map build/stamps/wires build/stamps/rings build/stamps/paths
	$(call TIME_AS,check-cin) $(MAKE) check-cin
	$(call TIME_AS,signoff) signoff run signoff/calef.toml; signoff=$$?; \
	$(call TIME_AS,pytest) $(PY) -m pytest -q; tests=$$?; [ $$signoff -eq 0 ] && [ $$tests -eq 0 ]

signoff: $(LIB)
	signoff run signoff/calef.toml

# The Cin record check and the second method, both run even where the first fails.
check-cin:
	$(PY) -m calef.checks cin; record=$$?; \
	$(PY) -m calef.checks cin-second; second=$$?; [ $$record -eq 0 ] && [ $$second -eq 0 ]

# The paper's arithmetic and the inverter fit check, both run even where the first fails;
# the planted fault fo2_for_fo4 must fail each of them.
check-fit:
	$(PY) -m pytest -q -p no:cacheprovider tests/test_fit_paper.py; paper=$$?; \
	$(PY) -m calef.checks fit; fit=$$?; [ $$paper -eq 0 ] && [ $$fit -eq 0 ]

# Refresh the committed Liberty from a full build: the merged library and one file a cell.
# CI merges its fresh sample with liberty/cells/ and signoff's [[rebuilt]] compares them.
commit-lib: $(LIB)
	mkdir -p liberty/cells
	cp $(LIB) liberty/
	cp build/lib/cells/*.lib liberty/cells/

clean:
	rm -rf build
