# Capsa build
#
#   make         every GDS, SPICE and LEF view into build/
#   make test    unit tests, then signoff and the own checks, then the open items
#   make sizing  refit the hand-sizing models and rewrite their tables in doc/

PYTHON ?= $(firstword $(wildcard .venv/bin/python) python3)
CELLS := bitcell_sym bitcell_asym
SOURCES := $(shell find capsa -name '*.py' -o -name '*.toml')

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all test unit signoff pending views sizing clean

# Keep the part lists that the merge reads
.SECONDARY:

all: $(GDS) $(SPICE) $(LEF)

# Draw every cell of a block, one GDS file per cell, with its SPICE and LEF views
build/gds/%.parts build/spice/%.spice build/lef/%.lef &: $(SOURCES)
	$(PYTHON) -m capsa.build $* --out build

# Merge the per-cell files of a block into one hierarchy
build/gds/%.gds: build/gds/%.parts scripts/merge_gds.py
	$(PYTHON) scripts/merge_gds.py $@ $<

# Copy the signed-off views that are committed under views/
views: $(SPICE) $(LEF)
	cp $(SPICE) $(LEF) views/

test: unit signoff pending

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sram.toml
	$(PYTHON) scripts/area_check.py build/signoff/sram/report.json $(CELLS)
	$(PYTHON) scripts/leakage_proof.py build/signoff/sram/report.json build/signoff/sram/netlists

# Fit the device models from ngspice DC points, then compare every estimate with ngspice
sizing:
	$(PYTHON) -m capsa.sizing.fit
	$(PYTHON) -m capsa.sizing.report

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
