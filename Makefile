# ugdomaincross. `make` builds the library; `make test` runs every check.
VENV   := .venv
PY     := $(VENV)/bin/python
UGDC   := $(VENV)/bin/ugdc
PYTHON ?= python3
CELL   ?=

.PHONY: all venv build drc lvs extract audit char datasheets bench-char block summary test clean
all: build extract char datasheets summary

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

build: venv
	$(UGDC) build $(CELL)

drc: venv
	$(UGDC) drc $(CELL)

lvs: venv
	$(UGDC) lvs $(CELL)

extract: venv
	$(UGDC) extract $(CELL)

# every netlist the flow wrote, and every hand-written CDL
audit: extract
	$(UGDC) audit build/*/ugdc__*.lvs.spice build/*/ugdc__*.pex.spice cells/*/ugdc__*.cdl

# every corner in one ngspice session each; Liberty into lib/, Verilog models into cells/
char: venv
	$(UGDC) char

datasheets: venv
	$(UGDC) datasheets

# the OpenROAD block on sky130hs (build/block/, never committed) and its checks
block: venv
	$(VENV)/bin/python -m ugdc.block all

bench-char: venv
	$(UGDC) bench-char

summary: venv
	$(UGDC) summary $(CELL)

test: venv
	UGDC_CI_TIMES=1 $(VENV)/bin/pytest -q

clean:
	rm -rf build
