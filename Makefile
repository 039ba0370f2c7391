CARGO ?= cargo
PYTHON_EXE ?= python3
PIPLOOM := target/release/piploom
DESCRIPTIONS := $(wildcard cells/*.toml)
# A block has no layout walk yet, so only the netlist takes it.
BLOCKS := $(shell grep -l '^kind = "block"' cells/*.toml)
DRAWN := $(filter-out $(BLOCKS),$(DESCRIPTIONS))
CELLS := $(notdir $(basename $(DESCRIPTIONS)))
DRAWN_CELLS := $(notdir $(basename $(DRAWN)))
GDS := $(DRAWN_CELLS:%=build/gds/%.gds)
LEF := $(DRAWN_CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/spice/%.spice)
SPIRALS := $(wildcard cells/spiral_*.toml)
EXTRACTED := $(notdir $(basename $(SPIRALS)))
EXTRACTED := $(EXTRACTED:%=build/lumped/%.spice)
FIGURES := $(EXTRACTED:build/lumped/%.spice=build/figures/%.txt)
SOURCES := Cargo.toml $(wildcard src/*.rs src/*/*.rs src/*/*/*.rs)

.PHONY: all views study inductors figures fixtures check test rules rules-test matching matching-test tables-test readback readback-test figures-test peer peer-test tables size compare compare-test ota-post-test biquad biquad-test signoff clean
.DELETE_ON_ERROR:

all: views study inductors

views: $(GDS) $(LEF) $(SPICE) $(EXTRACTED)

$(PIPLOOM): $(SOURCES)
	$(CARGO) build --release
	@touch $@

# One process writes each view of the whole library. It refuses a description
# whose file is not named after its cell, so no two can share a cell's files.
# The netlist takes the blocks too, which it checks against the other cells.
$(GDS) &: $(DRAWN) $(PIPLOOM)
	$(PIPLOOM) layout $(DRAWN) build/gds

$(LEF) &: $(DRAWN) $(PIPLOOM)
	$(PIPLOOM) lef $(DRAWN) build/lef

$(SPICE) &: $(DESCRIPTIONS) $(PIPLOOM)
	$(PIPLOOM) netlist $(DESCRIPTIONS) build/spice

# The spirals' own extracted netlists, the lumped network, which signoff
# takes in place of Magic's extraction.
$(EXTRACTED) &: $(SPIRALS) $(PIPLOOM)
	$(PIPLOOM) extracted $(SPIRALS) build/lumped

# SPIRAL FIGURES
# ngspice runs each spiral's lumped network, one port and differentially, with
# Rs taken at each figure's frequency; doc/spirals.md holds the table.
figures: doc/spirals.md

build/figures/%.txt: cells/%.toml benches/spiral_ac.cir benches/spiral_figures.sh models/inductor2.spice $(PIPLOOM)
	PIPLOOM=$(PIPLOOM) bash benches/spiral_figures.sh $* $@

build/figures/spirals.md: doc/spirals.in.md scripts/spiral_table.py $(FIGURES)
	$(PYTHON_EXE) scripts/spiral_table.py doc/spirals.in.md $@ $(PIPLOOM) $(FIGURES)

doc/spirals.md: build/figures/spirals.md
	cp $< $@

# DEVICE TABLES AND SIZING
# ngspice sweeps of the kit's models, committed; CI does not run them.
tables:
	bash benches/gmid/run.sh
	bash benches/mismatch/run.sh

# The transconductor's leaf cells, written into cells/ by the sizing code.
size: $(PIPLOOM)
	$(PIPLOOM) size tables cells

# INDUCTOR STUDY
TABLES := tests/fixtures/inductor_table1.csv tests/fixtures/inductor_table2.csv

study: doc/inductor_study.md

# Lumped subcircuits of every Table 1 geometry, Rs at 1 GHz
inductors: $(TABLES) $(PIPLOOM)
	$(PIPLOOM) inductors tests/fixtures/inductor_table1.csv 1e9 build/inductor


doc/inductor_study.md: $(TABLES) $(PIPLOOM)
	$(PIPLOOM) study $(TABLES) $@

# Cuts both tables again from the reference paper's text copy, given as REFERENCE.
fixtures:
	@test -n "$(REFERENCE)" || { echo "make fixtures needs REFERENCE, the reference paper's text copy"; exit 1; }
	$(PYTHON_EXE) scripts/cut_tables.py $(REFERENCE) tests/fixtures

# CHECKS
test: views
	$(CARGO) test --release

# The shell expands the pattern when the recipe runs, so every GDS in build/gds
# is judged. An empty folder leaves it unexpanded, and rules.py fails on it.
rules: views
	$(PYTHON_EXE) scripts/rules.py build/gds/*.gds

rules-test:
	$(PYTHON_EXE) tests/rules_test.py

# Each GDS is judged against the description of the same name in cells.
# Spirals hold no matched devices, and the read-back judges them.
matching: views
	$(PYTHON_EXE) scripts/matching.py --cells cells build/gds/*.gds

matching-test:
	$(PYTHON_EXE) tests/matching_test.py

# Each spiral's turns, width, spacing and outer size, and its one path from
# LA to LB, read back from its GDS alone.
readback: views
	$(PYTHON_EXE) scripts/readback.py --cells cells $(SPIRALS:cells/%.toml=build/gds/%.gds)

readback-test:
	$(PYTHON_EXE) tests/readback_test.py

figures-test:
	$(PYTHON_EXE) tests/spiral_table_test.py

# The kit's inductor2 at three settings, read back as our spirals are.
peer:
	KLAYOUT_HOME=build/peer/home KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHON_EXE=$(PYTHON_EXE) klayout -zz -r scripts/peer.py -rd out=build/peer

peer-test:
	$(PYTHON_EXE) tests/peer_test.py

tables-test:
	$(PYTHON_EXE) tests/cut_tables_test.py

# The schematics of the transconductor and of the trim decoder against
# piploom's netlists of them, device by device, by netgen. SCHEMATIC and
# DECODE_SCHEMATIC may also be netlists written from the schematics.
SCHEMATIC ?= xschem/ota_fd.sch
BLOCK_NETLIST ?= build/spice/ota_fd.spice
DECODE_SCHEMATIC ?= xschem/tune_decode.sch
DECODE_NETLIST ?= build/spice/tune_decode.spice

compare: views
	bash scripts/compare.sh $(SCHEMATIC) $(BLOCK_NETLIST) build/compare/ota_fd
	bash scripts/compare.sh $(DECODE_SCHEMATIC) $(DECODE_NETLIST) build/compare/tune_decode

# The figures of the ota bench scripts and the trim include, against
# hand-built inputs
ota-post-test:
	$(PYTHON_EXE) tests/ota_post_test.py
	$(PYTHON_EXE) tests/ota_trim_test.py

compare-test: views
	$(PYTHON_EXE) tests/compare_test.py $(BLOCK_NETLIST) $(DECODE_NETLIST)

# FOUR TRANSCONDUCTORS
# The biquad bench has no row, so signoff's sim prints its figures at every
# corner, and the DC gain at tt is held to 1 / (1 + 2/A + 4/A^2).
biquad: views
	signoff sim signoff/piploom.toml biquad --schematic

biquad-test: biquad
	$(PYTHON_EXE) tests/biquad_gain_test.py

signoff: views build/figures/spirals.md
	signoff run signoff/piploom.toml

check: test rules rules-test matching matching-test tables-test readback readback-test figures-test peer peer-test compare compare-test ota-post-test biquad biquad-test build/figures/spirals.md
	signoff run signoff/piploom.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
