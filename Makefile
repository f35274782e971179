# twnotch: two commands do everything on a machine with the kit.
#   make test       short forms of every bench, layout checks, planted faults (what CI runs)
#   make datasheet  full forms, all corners, Monte Carlo, layout sign-off, docs/datasheet.md,
#                   then the tile: ring, wiring, fill, full-deck DRC, tile-core LVS (twnotch tile)
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
NPROC  := $(shell nproc)
export PDK := ihp-sg13g2

.PHONY: test datasheet venv clean preflight

venv: $(STAMP)

$(STAMP): pyproject.toml
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	@touch $@

preflight: $(STAMP)
	$(VENV)/bin/twnotch preflight

test: preflight
	$(VENV)/bin/twnotch test

datasheet: preflight
	$(VENV)/bin/twnotch datasheet
	$(VENV)/bin/twnotch tile

clean:
	rm -rf build
