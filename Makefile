# adsel_sc_dh: build and sign-off targets. GNU make, run from the project's root.
# Data flows one way: rules, topology and cell tables -> build/ views -> `signoff run` judges them.
# Plan of record: architecture, sections 4, 8, 10 and 14.
#
# The lines that start with '## ' are what `make list` prints.
## make                 the main job: build/venv, every cell's views, `signoff run`, then signoff/pending
## make venv            build/venv: Python venv with the adsel package (editable), gdstk and pytest
## make cells           build/gds/CELL.gds for every cell under cells/ (adsel.draw)
## make views-built     GDS, LEF, the adsel_dh site LEF and Verilog of every cell, under build/
## make views           views-built, then copies build/lef/*.lef to lef/ and build/verilog/*.v to verilog/
##                      (the committed copies; a developer runs it and commits; CI never runs it)
## make area            each cell's area beside its hd neighbour's (adsel.area)
## make unit            unit tests: pytest over tests/ (after the views, which some tests read back)
## make signoff         `signoff run signoff/adsel_sc_dh.toml` on the built views; fails when it fails
## make test            unit, area, signoff, then prints signoff/pending; .ci/run calls it
## make list            this list
## make clean           removes build/, the venv with it
## make build/gds/CELL.gds, build/lef/CELL.lef, build/verilog/CELL.v   one view of one cell
## make lib             (not built yet: see signoff/pending) Liberty at tt_025C_1v80 and ss_100C_1v60
## make block           (not built yet: see signoff/pending) the observation block, placed and routed
## make proof           (not built yet: see signoff/pending) the rule proof over rules/sky130.csv
## make imbalance       (not built yet: see signoff/pending) the rise/fall imbalance study
## make skew            (not built yet: see signoff/pending) the skew study of the routed block
## make datasheets      (not built yet: see signoff/pending) docs/datasheets/CELL.md

PYTHON3 ?= python3
PY      := build/venv/bin/python
VENV    := build/venv/.done
PIP_ENV := PIP_CACHE_DIR=$(CURDIR)/build/pip-cache PIP_DISABLE_PIP_VERSION_CHECK=1
CONFIG  := signoff/adsel_sc_dh.toml

# A cell is a folder under cells/ that holds a topology table.
CELLS   := $(patsubst cells/%/topology.csv,%,$(wildcard cells/*/topology.csv))

PACKAGE := $(wildcard adsel/*.py)
TABLES  := rules/sky130.csv $(wildcard tech/*.csv) $(wildcard cells/cells.csv)
GDS     := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
SITE_LEF := build/lef/adsel_dh_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)

# Unit tests passed for these inputs; `make test` reruns them only when one is newer.
UNIT_STAMP  := build/unit.passed
UNIT_INPUTS := $(PACKAGE) $(TABLES) $(wildcard cells/*/*) pyproject.toml \
               $(wildcard tests/*.py tests/*/* tests/*/*/*)
PYTEST      := $(PY) -m pytest -q tests

.DEFAULT_GOAL := all
.PHONY: all venv cells views-built views area unit signoff test list clean
.NOTPARALLEL: all test

all: signoff
	@echo "== signoff/pending"
	@cat signoff/pending

venv: $(VENV)

$(VENV): pyproject.toml
	$(PYTHON3) -m venv build/venv
	$(PIP_ENV) build/venv/bin/pip install -q -e .
	touch $@

cells: $(GDS)

$(GDS): build/gds/%.gds: cells/%/topology.csv $(TABLES) $(PACKAGE) | $(VENV)
	$(PY) -m adsel.draw $*

$(CELL_LEF): build/lef/%.lef: build/gds/%.gds $(PACKAGE) | $(VENV)
	$(PY) -m adsel.lef $*

$(SITE_LEF): $(TABLES) $(PACKAGE) | $(VENV)
	$(PY) -m adsel.lef --site

$(VERILOG): build/verilog/%.v: cells/%/topology.csv $(TABLES) $(PACKAGE) | $(VENV)
	$(PY) -m adsel.verilog $*

views-built: $(GDS) $(CELL_LEF) $(SITE_LEF) $(VERILOG)

views: views-built
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

area: views-built
	$(PY) -m adsel.area

unit: views-built | $(VENV)
	$(PYTEST)
	@touch $(UNIT_STAMP)

$(UNIT_STAMP): $(UNIT_INPUTS) $(GDS) | $(VENV)
	$(PYTEST)
	@touch $@

signoff: views-built
	signoff run $(CONFIG)

test: $(UNIT_STAMP) area signoff
	@echo "== signoff/pending"
	@cat signoff/pending

list:
	@sed -n 's/^## //p' $(firstword $(MAKEFILE_LIST))

clean:
	rm -rf build
