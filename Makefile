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
        wires placement wireload roundtrip dcalc reference study paths sizing

all: cells wires placement wireload lib roundtrip dcalc reference mapcheck signoff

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

placement: | $(JILOAD)
	$(JILOAD) placement

wireload: wires placement
	$(JILOAD) wireload

lib: cells models wireload
	$(JILOAD) lib --corner $(CORNER)

roundtrip: lib
	$(JILOAD) roundtrip

dcalc: lib
	$(JILOAD) parity

reference: lib
	$(JILOAD) reference --fixed-set --corner $(CORNER)

mapcheck: lib
	$(JILOAD) mapcheck --liberty $(LIBERTY)

signoff: lib
	signoff run signoff/jiload.toml

# steps that later releases build
study paths sizing: | $(JILOAD)
	$(JILOAD) $@

# checks
unit: | $(JILOAD)
	$(PYTHON) -m pytest -q tests

test: unit
	$(MAKE) cells wires placement wireload lib roundtrip dcalc reference mapcheck
	diff -u reports/wires.md build/wires/wires.md
	signoff run signoff/jiload.toml

bench: cells models placement lib
	$(JILOAD) bench --corner $(CORNER)
	$(JILOAD) dcalcbench
	$(JILOAD) reference --bench --corner $(CORNER)

# committed views: the Liberty and the short reports
publish:
	cp $(LIBERTY) lib/
	cp build/lib/characterisation.md reports/characterisation_$(CORNER).md
	cp build/mapcheck/report.txt reports/mapcheck_$(CORNER).txt
	cp build/wires/wires.md reports/wires.md
	cp build/wireload/wireload.md reports/wireload.md
	cp build/dcalc/dcalc.md reports/dcalc.md
	cp build/reference/reference.md reports/reference.md

clean:
	rm -rf build
