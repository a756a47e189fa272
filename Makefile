# ugdomaincross. `make` builds the library; `make test` runs every check; `make help` lists
# the targets. Each step skips finished work: ugdc compares file times as ORFS does per
# stage (a GDS against its sources, netlists against the GDS and CDL, DRC and LVS reports
# against what they checked), so a second `make lvs` runs no tool. CELL=<name> limits a
# per-cell step (build drc lvs extract summary) to one cell; `make clean` starts over.
VENV   := .venv
PY     := $(VENV)/bin/python
UGDC   := $(VENV)/bin/ugdc
PYTHON ?= python3
CELL   ?=

.PHONY: all help venv build drc lvs extract audit char datasheets bench-char block block-upf \
        upf-density summary unmet release minvddl powerup test bench-ci clean
all: build extract minvddl powerup char datasheets summary unmet ## the library: GDS+LEF, netlists, minimum VDDL and Liberty points, Liberty+Verilog, datasheets, summary, unmet list

help: ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## /\1\t/' \
	  | awk -F'\t' '{printf "  make %-11s %s\n", $$1, $$2}'
	@echo "  CELL=<name>      one cell for build drc lvs extract summary (default: all)"

venv: $(VENV)/.done ## .venv with the pinned packages (every target makes it first)
$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

build: venv ## GDS (build/<cell>/) and LEF (cells/<cell>/) of cells whose sources changed
	$(UGDC) build $(CELL)

drc: venv ## Magic and KLayout DRC of each cell between kit taps
	$(UGDC) drc $(CELL)

lvs: venv ## netgen LVS against the audited CDL (extracts first when stale)
	$(UGDC) lvs $(CELL)

extract: venv ## Magic LVS and PEX netlists, resistor reports (when stale)
	$(UGDC) extract $(CELL)

# every netlist the flow wrote, and every hand-written CDL
audit: extract ## audit every extracted netlist and every CDL
	$(UGDC) audit build/*/ugdc__*.lvs.spice build/*/ugdc__*.pex.spice cells/*/ugdc__*.cdl

# every corner x every bench, a pool of ngspice jobs (UGDC_JOBS=N workers; default: the
# usable cores); finished jobs are reused while nothing they read changed
char: venv ## characterize (ngspice pool), write Liberty (every corner) and Verilog
	$(UGDC) char

minvddl: venv ## reports/minvddl.md: minimum VDDL per condition beside the hs floor and device bound, mismatch searches, Liberty points
	$(PY) -m ugdc.char.minvddl

powerup: venv ## reports/powerup.md: each low-to-high shifter powered up at every condition
	$(PY) -m ugdc.char.powerup

datasheets: venv ## one-page datasheets and cells/INDEX.md
	$(UGDC) datasheets

# the OpenROAD block on sky130hs (build/block/, never committed) and its checks
block: venv ## the ORFS block with every cell, and its checks
	$(PY) -m ugdc.block all

# the second block (build/block_upf/): its cells inserted by OpenROAD from a UPF
# (the README's 2-core figure: taskset -c 2,3 .venv/bin/python -m ugdc.upfblock --report)
block-upf: venv ## the UPF block (block/upf/) and its checks
	$(PY) -m ugdc.upfblock

upf-density: venv ## reports/upf-density.md: router time with our cells and hs stand-ins
	$(PY) -m ugdc.upfblock density

bench-char: venv ## throughput: the pool against one deck and one process per point
	$(UGDC) bench-char

summary: venv ## reports/summary.md: rows of CELL (default: all), other rows kept
	$(UGDC) summary $(CELL)

unmet: venv ## reports/unmet.md: every stated goal not met yet
	$(UGDC) unmet

release: venv ## VERSION=x.y.z: bump, notes, tag; refused while reports/unmet.md has a row
	$(UGDC) release $(VERSION)

test: venv ## every check (pytest), then the unmet figures; writes no tracked file
	UGDC_FULL_RUN=1 $(VENV)/bin/pytest -q

bench-ci: venv ## reports/ci-times.md: a fresh clone's .ci/run on 2 cores, empty HOME, per stage
	$(PY) -m ugdc.benchci

clean: ## remove build/ (every step then runs again)
	rm -rf build
