# ixolap library build

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS := $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml)))
OVERLAP := $(notdir $(patsubst %/cell.toml,%,$(shell grep -l 'family = "overlap"' cells/*/cell.toml)))
TSPC := $(notdir $(patsubst %/cell.toml,%,$(shell grep -l 'family = "tspc"' cells/*/cell.toml)))
CONFIG := signoff/ixolap.toml
STEP = @echo "== $@ ($$(date +%T))"
TIMED = @TIMEFORMAT="$@: %U s user and %S s system processor time, %R s wall"; time

.PHONY: library test setup proof study sweep chirp layout lef extract characterise signoff pytest views clean

library: setup layout lef extract proof characterise signoff
test: library pytest

setup: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	$(STEP)
	$(TIMED) { python3 -m venv --system-site-packages $(VENV) && \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'; }
	touch $@

# Prove the overlap cells together on their extracted netlists: the sweep of terms, then direct runs at the
# binding corners
proof: extract
	$(STEP)
	$(TIMED) $(PYTHON) -m ixolap.proof $(OVERLAP) --jobs $(JOBS) --out build/proof --netlist 'build/extracted/{cell}.spice'

# Run the direct benches at every point as well, and write both tables for the design review
study: extract
	$(STEP)
	$(TIMED) $(PYTHON) -m ixolap.proof $(OVERLAP) --jobs $(JOBS) --out build/study --netlist 'build/extracted/{cell}.spice' \
	  --table doc/overlap_terms.rst --study doc/overlap_study.rst

# Sweep the TSPC schematics at 45 PVT points and write their tables for the design review
sweep: setup
	$(STEP)
	$(TIMED) for cell in $(TSPC); do $(PYTHON) -m ixolap.sweep $$cell --jobs $(JOBS) --out build/sweep/schematic --table doc/sweep_$$cell.rst || exit 1; done

# Check the toggle search against one chirped transient at typ and slow
chirp: extract
	$(STEP)
	for corner in typ_1p20V_25C slow_1p08V_125C; do signoff sim signoff/chirp.toml toggle_div2_chirp --corner $$corner || exit 1; done
	signoff sim signoff/chirp.toml toggle_kit_chirp --corner typ_1p20V_25C

layout: setup
	$(STEP)
	$(TIMED) for cell in $(CELLS); do $(PYTHON) cells/$$cell/layout.py || exit 1; done

lef: layout
	$(STEP)
	$(TIMED) $(PYTHON) -m ixolap.layout.lef build/lef/ixolap.lef $(CELLS:%=build/gds/%.gds)

extract: layout
	$(STEP)
	$(TIMED) signoff extract $(CONFIG) $(CELLS)

characterise: proof lef
	$(STEP)
	$(TIMED) $(PYTHON) -m ixolap.characterize $(CELLS) --jobs $(JOBS)

signoff: characterise
	$(STEP)
	$(TIMED) signoff run $(CONFIG)

pytest: setup
	$(STEP)
	$(TIMED) $(PYTHON) -m pytest -q tests

# Copy freshly built views over the committed ones, after a change that moves them
views:
	cp build/lef/ixolap.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/ixolap.v verilog/

clean:
	rm -rf build
