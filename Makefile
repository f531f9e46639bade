# Capsa build
#
#   make         every GDS, SPICE and LEF view into build/
#   make test    unit tests, then signoff and the own checks, then the open items
#   make sizing  refit the hand-sizing models and rewrite their tables in doc/
#   make study   size both bit cells on the benches and rewrite the sizing table
#   make crossings  stability benches at the three crossings, table into doc/
#   make mc SAMPLES=N  stability and offset benches with N mismatch samples at tt
#   make plots   butterfly and N-curve plots into build/plots and doc/
#   make pictures  layout pictures of the primitive samples and the periphery into doc/
#   make tables  periphery result tables and the offset histogram into doc/, after a signoff run
#   make timing  time the array, tile and slice read benches on one thread, outside CI
#   make trial   build the tile's floor-plan trials and check them in DRC, LVS and extraction, outside CI

# Make the virtual environment with the package and its test extra on first
# use, unless PYTHON names an interpreter of your own
ifeq ($(origin PYTHON),undefined)
PYTHON := .venv/bin/python
ENVIRONMENT := .venv/capsa-installed
endif

CELLS := bitcell_sym bitcell_asym
DUMMY_CELLS := bitcell_asym_zero bitcell_asym_one
SAMPLES := sample_mos_array sample_tap_strap sample_guard_ring sample_matched_pair sample_decap_array
PERIPHERY := flip_flop precharge write_driver sample_column_pair sense_amp row_decoder dummy_column
ARRAYS := array16 array_dummy
SOURCES := $(shell find capsa -name '*.py' -o -name '*.toml')

BLOCKS := $(CELLS) $(DUMMY_CELLS) $(SAMPLES) $(PERIPHERY)
GDS := $(BLOCKS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds)
SPICE := $(BLOCKS:%=build/spice/%.spice) $(ARRAYS:%=build/spice/%.spice)
LEF := $(BLOCKS:%=build/lef/%.lef)

.PHONY: all test unit signoff pending views sizing study extracted crossings mc plots pictures tables timing trial clean

# Keep the part lists that the merge reads
.SECONDARY:

all: $(GDS) $(SPICE) $(LEF)

# Install the package into .venv once
.venv/capsa-installed:
	python3 -m venv .venv
	.venv/bin/pip install --quiet ".[test]"
	touch $@

# Draw every cell of a block, one GDS file per cell, with its SPICE and LEF views
build/gds/%.parts build/spice/%.spice build/lef/%.lef &: $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m capsa.build $* --out build

# Draw an array, which has no LEF view of its own
build/gds/array%.parts build/spice/array%.spice &: $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m capsa.build array$* --out build

# Merge the per-cell files of a block into one hierarchy
build/gds/%.gds: build/gds/%.parts scripts/merge_gds.py
	$(PYTHON) scripts/merge_gds.py $@ $<

# Copy the signed-off views that are committed under views/
views: $(SPICE) $(LEF)
	cp $(SPICE) $(LEF) views/

test: unit signoff pending

unit: all | $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: all | $(ENVIRONMENT)
	signoff run signoff/sram.toml
	$(PYTHON) scripts/area_check.py build/signoff/sram/report.json $(CELLS) $(ARRAYS)
	$(PYTHON) scripts/leakage_proof.py build/signoff/sram/report.json build/signoff/sram/netlists
	$(PYTHON) scripts/offset_bound.py build/signoff/sram/report.json build/signoff/sram/spec/values.csv --out build/offset_bound_table.rst
	$(PYTHON) scripts/snm_proof.py build/signoff/sram/spec/values.csv build/signoff/sram/netlists
	$(PYTHON) scripts/bitline_hand_check.py build/signoff/sram/spec/values.csv build/signoff/sram/netlists benches/array_read.sp
	$(PYTHON) scripts/guard_ring_check.py build/gds/sample_guard_ring.gds 'guard_ring_*'
	$(PYTHON) scripts/guard_ring_check.py build/gds/sense_amp.gds 'guard_ring_*'
	$(PYTHON) scripts/wide_space_check.py $(GDS)

# Fit the device models from ngspice DC points, then compare every estimate with ngspice
sizing: | $(ENVIRONMENT)
	$(PYTHON) -m capsa.sizing.fit
	$(PYTHON) -m capsa.study.report

# Size the reference, then the asymmetric cell, on the extracted candidates, outside CI
# The study draws and extracts each candidate itself. More than four workers slowed
# each ngspice run here more than they added.
JOBS ?= 4
study: | $(ENVIRONMENT)
	$(PYTHON) scripts/sizing_study.py reference --jobs $(JOBS) --write
	$(PYTHON) scripts/sizing_study.py asymmetric --jobs $(JOBS) --write

# Extract the asymmetric cell as signoff does, for the own runs outside make test
extracted: all
	signoff extract signoff/sram.toml bitcell_asym

# Run the butterfly and write-trip benches at the crossings of the datasheet range, outside CI
crossings: extracted
	$(PYTHON) scripts/crossings.py build/extracted --folder build/crossings --table doc/crossings_table.rst

# Run the stability benches with more mismatch samples than the rows hold
# The offset names tt's own supply and temperature, since signoff sim would
# otherwise run the second offset row's 1.08 V and 85 C at tt as well.
SAMPLES ?= 300
mc: all
	signoff sim signoff/sram.toml butterfly --corner tt --samples $(SAMPLES)
	signoff sim signoff/sram.toml writetrip --corner tt --samples $(SAMPLES)
	signoff sim signoff/sram.toml offset --corner tt --samples $(SAMPLES) --at droop_on=0 --at vdd=1.2 --at temp=27

# Draw the butterfly and N-curve plots, and the small butterfly of the datasheet
plots: extracted
	$(PYTHON) scripts/stability_plots.py build/extracted --folder build/plots --doc doc/butterfly.png

# Draw the layout pictures of the primitive samples and the periphery into doc/
pictures: $(SAMPLES:%=build/gds/%.gds) $(PERIPHERY:%=build/gds/%.gds)
	$(PYTHON) scripts/layout_pictures.py $(SAMPLES) $(PERIPHERY) --gds build/gds --out doc

# Write the periphery's result tables and the offset histogram into doc/ from the values of the last signoff run
tables: | $(ENVIRONMENT)
	$(PYTHON) scripts/periphery_tables.py build/signoff/sram/spec/values.csv --out doc
	$(PYTHON) scripts/offset_histogram.py build/signoff/sram/spec/offset build/signoff/sram/spec/values.csv --out doc/offset_histogram.png
	$(PYTHON) scripts/offset_bound.py build/signoff/sram/report.json build/signoff/sram/spec/values.csv --out doc/offset_bound_table.rst

# Build the tile's floor-plan trials and check them, outside CI
TRIALS := sram16_trial sram16_slice_trial
trial: $(TRIALS:%=build/gds/%.gds) $(TRIALS:%=build/spice/%.spice)
	signoff run signoff/trial.toml --only drc,lvs,pex

# Time the array read bench on the schematic, C-only and RC netlists, the tile
# read bench on the trial tile's C-only netlist and the slice read bench on the
# slice's RC netlist, outside CI
timing: all $(TRIALS:%=build/gds/%.gds) $(TRIALS:%=build/spice/%.spice)
	$(PYTHON) scripts/array_timing.py --folder build/timing
	$(PYTHON) scripts/tile_timing.py --trial tile --folder build/timing/tile
	$(PYTHON) scripts/tile_timing.py --trial slice --folder build/timing/slice

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
