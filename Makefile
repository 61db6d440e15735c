# SETTINGS
PYTHON3 ?= python3
PY      := build/venv/bin/python
VENV    := build/venv/.done
PIP_ENV := PIP_CACHE_DIR=$(CURDIR)/build/pip-cache PIP_DISABLE_PIP_VERSION_CHECK=1
CONFIG  := signoff/adsel_sc_dh.toml

# cells: the name column of cells/cells.csv; a row with no folder or a folder with no row stops below
CELLS   := $(shell $(PYTHON3) -m adsel.cells names 2>/dev/null)

PACKAGE := $(wildcard adsel/*.py)
TABLES  := rules/sky130.csv $(wildcard tech/*.csv) $(wildcard cells/cells.csv)
GDS     := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
SITE_LEF := build/lef/adsel_dh_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
# corners: the [[corner]] names of the locked limits file; `make lib` writes a Liberty for each
CORNERS := $(shell $(PYTHON3) -m adsel.corners names 2>/dev/null)
LIBERTY := $(foreach corner,$(CORNERS),build/lib/$(corner)/adsel_sc_dh__$(corner).lib)
# the tt Liberty: the models' specify delays come from it
TT_LIBERTY := build/lib/tt_025C_1v80/adsel_sc_dh__tt_025C_1v80.lib
# the netlists that are characterised and that signoff simulates
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# ngspice runs of the characteriser at once
CHARACTERISE_JOBS ?= $(shell nproc)
BENCH_DECK := build/benches/disturbance.sp

# unit tests rerun only when an input is newer
UNIT_STAMP  := build/unit.passed
UNIT_INPUTS := $(PACKAGE) $(TABLES) $(wildcard cells/*/*) pyproject.toml \
               $(wildcard tests/*.py tests/*/* tests/*/*/*)
PYTEST      := $(PY) -m pytest -q -rx -o cache_dir=build/pytest-cache tests

# the rule proof reruns when the table, the package, the pending list or a layout changes; the
# stand-in checks of its tool: rows run on the built cells
PROOF_STAMP  := build/proof/passed
PROOF_INPUTS := $(PACKAGE) rules/sky130.csv tech/layers.csv signoff/proof.toml signoff/pending $(GDS)

# the balance bench reruns when a layout, the deck, the package, the cell list or the pending list changes
BALANCE_STAMP  := build/balance/passed
BALANCE_INPUTS := $(GDS) $(PACKAGE) tests/cases/balance.sp cells/cells.csv signoff/pending
# extractions and ngspice runs of the balance bench at once
BALANCE_JOBS   ?= 4

# the disturbance method check and its second way rerun when the package, their cases or the lock change
DISTURBANCE_STAMP  := build/disturbance/passed
DISTURBANCE_INPUTS := $(PACKAGE) tests/cases/mux2i_2_no_input_inverters.spice tests/cases/disturbance_charge.sp \
                      signoff/adsel_sc_dh.limits.toml

# the three-state check reruns when a Liberty, an extracted netlist, the package or the cell list changes
THREE_STATE_STAMP  := build/three_state/passed
THREE_STATE_INPUTS := $(LIBERTY) $(EXTRACTED) $(PACKAGE) cells/cells.csv
# ngspice runs of the three-state check at once
THREE_STATE_JOBS   ?= 4

# the STA agreement bench reruns when a Liberty, an extracted netlist, the package or the cell list changes
STA_AGREEMENT_STAMP  := build/sta_agreement/passed
STA_AGREEMENT_INPUTS := $(LIBERTY) $(EXTRACTED) $(PACKAGE) cells/cells.csv
# cells and corners of the STA agreement bench at once
STA_AGREEMENT_JOBS   ?= 4

# the routing test reruns when a cell's LEF, the script or the package changes
ROUTE_STAMP  := build/route/passed
ROUTE_INPUTS := $(CELL_LEF) $(SITE_LEF) $(PACKAGE) tech/openroad/route_cell.tcl tech/openroad/adsel_power.tcl

# simulation extraction: one Magic run a cell, each in its own folder under build/pex, so that
# cells extract in parallel
PEX     := $(CELLS:%=build/pex/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXTRACT_JOBS ?= 4

# the junction check reruns when an extracted netlist or the package changes
JUNCTION_STAMP  := build/junctions/passed
JUNCTION_INPUTS := $(EXTRACTED) $(PACKAGE)

# GUARD
# Every target but list and clean needs the kit under PDK_ROOT and a cell list that matches the
# folders under cells/. Each check prints its one-line reason and nothing when it passes.
ifneq ($(filter-out list clean,$(or $(MAKECMDGOALS),all)),)
INPUT_PROBLEM := $(shell { $(PYTHON3) -m adsel.kit && $(PYTHON3) -m adsel.cells check; } 2>&1)
ifneq ($(INPUT_PROBLEM),)
$(error $(INPUT_PROBLEM))
endif
endif

# STAGE MARKERS
# .ci/run times `make test` from these lines: each stage lasts from its marker to the next one.
STAGE = @echo "== make stage: $(1)"

# TARGETS
.DEFAULT_GOAL := all
.PHONY: all venv cells layouts views-built views area balance disturbance three-state sta-agreement route unit proof reports signoff test list clean lib block imbalance skew datasheets
.NOTPARALLEL: all test reports

# signoff's verdict is the last line of `make` and `make test`, so the pending list comes before it.
define PENDING_THEN_SIGNOFF
	$(call STAGE,signoff run whole)
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)
endef

all: views-built  ## the main job: build/venv, every cell's views, signoff/pending, then `signoff run`
	$(PENDING_THEN_SIGNOFF)

venv: $(VENV)  ## build/venv with the adsel package (editable), gdstk, liberty-parser and pytest

$(VENV): pyproject.toml
	$(PYTHON3) -m venv build/venv
	$(PIP_ENV) build/venv/bin/pip install -q -e .
	touch $@

cells: $(GDS)  ## build/gds/CELL.gds for every cell of cells/cells.csv (adsel.draw)

layouts: $(GDS) $(CELL_LEF) $(SITE_LEF)  ## GDS, LEF and the site LEF of every listed cell, with nothing simulated: the layout faults' build

$(GDS): build/gds/%.gds: cells/%/topology.csv $(TABLES) $(PACKAGE) | $(VENV)  ## build/gds/CELL.gds: one cell's layout
	$(PY) -m adsel.draw $*

$(CELL_LEF): build/lef/%.lef: build/gds/%.gds $(PACKAGE) | $(VENV)  ## build/lef/CELL.lef: one cell's LEF
	$(PY) -m adsel.lef $*

$(SITE_LEF): $(TABLES) $(PACKAGE) | $(VENV)
	$(PY) -m adsel.lef --site

$(VERILOG): build/verilog/%.v: cells/%/topology.csv $(TABLES) $(PACKAGE) $(TT_LIBERTY) | $(VENV)  ## build/verilog/CELL.v: one cell's Verilog, its specify delays from the tt Liberty
	$(PY) -m adsel.verilog $* --liberty $(TT_LIBERTY)

$(BENCH_DECK): $(PACKAGE) | $(VENV)
	$(PY) -m adsel.disturbance deck

views-built: $(GDS) $(CELL_LEF) $(SITE_LEF) $(PEX) $(LIBERTY) $(VERILOG) $(BENCH_DECK)  ## GDS, LEF, the adsel_dh site LEF, simulation netlist (build/pex), Liberty at every corner and Verilog of every listed cell under build/, less the views of cells no longer listed, and the disturbance bench's deck
	$(PY) -m adsel.cells prune

views: views-built  ## views-built, then the committed copies in lef/, lib/ and verilog/ of the listed cells and corners, less those of cells no longer listed, and in benches/ of the deck (CI never runs it)
	$(PY) -m adsel.cells prune-copies
	cp $(SITE_LEF) $(CELL_LEF) lef/
	cp $(VERILOG) verilog/
	cp $(BENCH_DECK) benches/
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp build/lib/$$corner/adsel_sc_dh__$$corner.lib lib/$$corner/; done

area: views-built  ## each cell's area beside its hd neighbour's, failing where one over 1.25 times hd's has no adsel:area row on signoff/pending or a row is stale (adsel.area)
	$(call STAGE,area check)
	$(PY) -m adsel.area

# signoff extract empties its --out folder, so it gets its own and leaves signoff run's report alone.
# Our cells' netlists are make extracted's. The bench names the kit cells to extract, its hd
# neighbours, so that no netlist of ours is written again and taken for newer than its Liberty.
define RUN_BALANCE
	$(call STAGE,balance bench)
	cells=$$($(PY) -m adsel.balance --kit-netlists) && \
		signoff extract $(CONFIG) $$cells -j $(BALANCE_JOBS) --out build/balance/extract
	$(PY) -m adsel.balance --jobs $(BALANCE_JOBS)
	@mkdir -p $(dir $(BALANCE_STAMP)) && touch $(BALANCE_STAMP)
endef

balance: views-built $(EXTRACTED)  ## rise and fall delay of every data input of each cell beside its hd neighbour's after extraction, into build/reports/balance.md (adsel.balance)
	$(RUN_BALANCE)

$(BALANCE_STAMP): $(BALANCE_INPUTS) $(EXTRACTED) | $(VENV)
	$(RUN_BALANCE)

define RUN_DISTURBANCE
	$(call STAGE,disturbance method check)
	$(PY) -m adsel.disturbance check
	@mkdir -p $(dir $(DISTURBANCE_STAMP)) && touch $(DISTURBANCE_STAMP)
endef

disturbance: | $(VENV)  ## the source disturbance bench's method check (mux2i_2 with no input inverters, at each corner) and its second way, into build/reports/disturbance.md (adsel.disturbance)
	$(RUN_DISTURBANCE)

$(DISTURBANCE_STAMP): $(DISTURBANCE_INPUTS) | $(VENV)
	$(RUN_DISTURBANCE)

define RUN_THREE_STATE
	$(call STAGE,three-state check)
	$(PY) -m adsel.three_state --jobs $(THREE_STATE_JOBS)
	@mkdir -p $(dir $(THREE_STATE_STAMP)) && touch $(THREE_STATE_STAMP)
endef

three-state: $(LIBERTY) $(EXTRACTED) | $(VENV)  ## three_state_disable delays, three_state_enable delays and slews, and Z's driver-off capacitance of each three-state cell in build/lib against a second ngspice simulation at both corners, into build/reports/three_state.md (adsel.three_state)
	$(RUN_THREE_STATE)

$(THREE_STATE_STAMP): $(THREE_STATE_INPUTS) | $(VENV)
	$(RUN_THREE_STATE)

define RUN_STA_AGREEMENT
	$(call STAGE,STA agreement bench)
	$(PY) -m adsel.sta_agreement --jobs $(STA_AGREEMENT_JOBS)
	@mkdir -p $(dir $(STA_AGREEMENT_STAMP)) && touch $(STA_AGREEMENT_STAMP)
endef

sta-agreement: $(LIBERTY) $(EXTRACTED) | $(VENV)  ## each three-state cell's delay and slew as OpenSTA reads them from build/lib against ngspice with the same load outside the cell, at (1, 1), (4, 4) and (7, 7) of both corners, into build/reports/sta_agreement.md (adsel.sta_agreement)
	$(RUN_STA_AGREEMENT)

$(STA_AGREEMENT_STAMP): $(STA_AGREEMENT_INPUTS) | $(VENV)
	$(RUN_STA_AGREEMENT)

define RUN_ROUTE
	$(call STAGE,routing test)
	$(PY) -m adsel.route
	@mkdir -p $(dir $(ROUTE_STAMP)) && touch $(ROUTE_STAMP)
endef

route: views-built  ## each cell placed R0, MX, MY and R180 in a small floorplan and routed by OpenROAD, failing where a pin has fewer than two access points in any orientation (adsel.route)
	$(RUN_ROUTE)

$(ROUTE_STAMP): $(ROUTE_INPUTS) | $(VENV)
	$(RUN_ROUTE)

unit: views-built | $(VENV)  ## unit tests over tests/, after the views they read back
	$(PYTEST)
	@touch $(UNIT_STAMP)

# The tests read back every built view: GDS, both LEFs, Verilog, the bench's deck and the extracted
# netlists, with the committed Liberty.
$(UNIT_STAMP): $(UNIT_INPUTS) $(GDS) $(CELL_LEF) $(SITE_LEF) $(VERILOG) $(BENCH_DECK) $(EXTRACTED) \
               $(wildcard lib/*/*.lib) | $(VENV)
	$(call STAGE,unit tests)
	$(PYTEST)
	@touch $@

# Every past-rule cell fails DRC by design, so signoff's FAIL (exit 1) is the normal outcome here.
# Exit 2 is a configuration it could not read.
define RUN_PROOF
	$(call STAGE,rule proof)
	$(PY) -m adsel.proof draw
	@echo "make proof: the past-rule cells fail drc by design; adsel.proof judges the report"
	@start=$$(date +%s); status=0; signoff run signoff/proof.toml --only drc || status=$$?; \
	if [ $$status -gt 1 ]; then echo "make proof: signoff exited $$status" >&2; exit 1; fi; \
	$(PY) -m adsel.proof judge --seconds $$(( $$(date +%s) - start ))
	@mkdir -p $(dir $(PROOF_STAMP)) && touch $(PROOF_STAMP)
endef

proof: $(GDS) | $(VENV)  ## the rule proof of rules/sky130.csv through `signoff run signoff/proof.toml --only drc`, into build/reports/rule-proof.md
	$(RUN_PROOF)

$(PROOF_STAMP): $(PROOF_INPUTS) | $(VENV)
	$(RUN_PROOF)

# Both runs come before the copy: a report copied early would mark the next run's commit as changed.
reports: proof balance disturbance three-state sta-agreement  ## fresh `make proof`, `make balance`, `make disturbance`, `make three-state` and `make sta-agreement`, then their reports copied from build/reports/ to the committed reports/
	cp build/reports/rule-proof.md build/reports/balance.md build/reports/disturbance.md build/reports/three_state.md \
	   build/reports/sta_agreement.md reports/

signoff: views-built  ## `signoff run signoff/adsel_sc_dh.toml` on the built views
	signoff run $(CONFIG)

test: $(UNIT_STAMP) $(PROOF_STAMP) $(BALANCE_STAMP) $(DISTURBANCE_STAMP) $(ROUTE_STAMP) $(BENCH_DECK) $(THREE_STATE_STAMP) $(STA_AGREEMENT_STAMP) area  ## characterisation, unit tests, junction check, rule proof, balance bench, disturbance method check, routing test, three-state check and STA agreement bench (each when an input is newer), area, signoff/pending, then `signoff run` (.ci/run calls it)
	$(PENDING_THEN_SIGNOFF)

list:  ## this list
	@awk -F '  ## ' '/^[^\t#][^=]*:.*  ## / { split($$1, target, ":"); \
		name = target[1]; help = $$2; \
		if (name ~ /^\$$/) { name = substr(help, 1, index(help, ": ") - 1); help = substr(help, index(help, ": ") + 2) } \
		printf "make %-22s %s\n", name, help }' $(firstword $(MAKEFILE_LIST))

clean:  ## removes build/, the venv with it, and adsel.egg-info/ from the editable install
	rm -rf build adsel.egg-info

# SIMULATION EXTRACTION
# Magic falls back to its console on a Tcl error and would wait there: stdin is closed.
$(PEX): build/pex/%.spice: build/gds/%.gds tech/magic/pex.tcl  ## build/pex/CELL.spice: one cell's simulation netlist (tech/magic/pex.tcl)
	rm -rf build/pex/$* $@
	mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../tech/magic/pex.tcl \
		</dev/null >magic.log 2>&1 || { tail -n 20 magic.log >&2; echo "make pex: Magic failed on $*, see build/pex/$*/magic.log" >&2; exit 1; }
	@test -s $@ || { echo "make pex: Magic wrote no $@" >&2; exit 1; }

.PHONY: pex extracted
pex: $(PEX)  ## build/pex/CELL.spice for every listed cell: Magic's extraction with coupling capacitance, junctions spread over every device (tech/magic/pex.tcl)

# signoff extract empties its --out folder, so its logs go to build/extract and signoff run's report stays.
$(EXTRACTED) &: $(PEX) $(wildcard cells/*/*.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS) -j $(EXTRACT_JOBS) --out build/extract
	@touch $(EXTRACTED)

extracted: $(EXTRACTED)  ## build/extracted/CELL.spice for every listed cell: `signoff extract` on build/pex, ports in CDL order

define RUN_JUNCTIONS
	$(call STAGE,junction check)
	$(PY) -m adsel.junctions
	@mkdir -p $(dir $(JUNCTION_STAMP)) && touch $(JUNCTION_STAMP)
endef

$(JUNCTION_STAMP): $(JUNCTION_INPUTS) | $(VENV)
	$(RUN_JUNCTIONS)

test: $(JUNCTION_STAMP)

# CHARACTERISATION
# One command writes every corner's Liberty. The stage marker comes first, so that .ci/run counts
# the views before it (GDS, LEF, pex, extract) apart.
$(LIBERTY) &: $(EXTRACTED) $(CELL_LEF) $(PACKAGE) cells/cells.csv signoff/adsel_sc_dh.limits.toml | $(VENV)
	$(call STAGE,characterise)
	$(PY) -m adsel.characterise --jobs $(CHARACTERISE_JOBS)

lib: $(LIBERTY)  ## build/lib/CORNER/adsel_sc_dh__CORNER.lib at every corner of the limits file from ngspice runs on build/extracted (adsel.characterise)

# NOT BUILT YET
block:  ## the observation block, placed and routed (not built yet, on signoff/pending)
imbalance:  ## the rise and fall imbalance study (not built yet, on signoff/pending)
skew:  ## the skew study of the routed block (not built yet, on signoff/pending)
datasheets:  ## doc/datasheets/CELL.md (not built yet, on signoff/pending)
block imbalance skew datasheets:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
