# ---------------------------------------------------------------------------
# Makefile  Steps of the Jiload flow
# ---------------------------------------------------------------------------

VENV        ?= .venv
HOST_PYTHON ?= python3
PYTHON      ?= $(VENV)/bin/python
JILOAD      ?= $(VENV)/bin/jiload
CORNER      ?= tt_025C_1v80
JILOAD_JOBS ?= $(shell nproc)
export JILOAD_JOBS

LIBERTY     = build/lib/jiload__$(CORNER).lib

.PHONY: all test unit cells models lib mapcheck signoff bench publish clean \
        wires placement wireload dcalc study paths sizing

all: cells wires lib mapcheck signoff

# python environment, made on first use
$(JILOAD):
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"

# steps
cells: | $(JILOAD)
	$(JILOAD) cells

models: | $(JILOAD)
	$(JILOAD) models --corner $(CORNER)

wires: | $(JILOAD)
	$(JILOAD) wires

lib: cells models
	$(JILOAD) lib --corner $(CORNER)

mapcheck: lib
	$(JILOAD) mapcheck --liberty $(LIBERTY)

signoff: lib
	signoff run signoff/jiload.toml

# steps that later releases build
placement wireload dcalc study paths sizing: | $(JILOAD)
	$(JILOAD) $@

# checks
unit: | $(JILOAD)
	$(PYTHON) -m pytest -q tests

test: unit
	$(MAKE) cells wires lib mapcheck
	diff -u reports/wires.md build/wires/wires.md
	signoff run signoff/jiload.toml

bench: cells models
	$(JILOAD) bench --corner $(CORNER)

# committed views: the Liberty and the short reports
publish:
	cp $(LIBERTY) lib/
	cp build/lib/characterisation.md reports/characterisation_$(CORNER).md
	cp build/mapcheck/report.txt reports/mapcheck_$(CORNER).txt
	cp build/wires/wires.md reports/wires.md

clean:
	rm -rf build
