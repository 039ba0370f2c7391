CARGO ?= cargo
PYTHON_EXE ?= python3
PIPLOOM := target/release/piploom
CELLS := $(notdir $(basename $(wildcard cells/*.toml)))
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/spice/%.spice)
SOURCES := Cargo.toml $(wildcard src/*.rs src/*/*.rs src/*/*/*.rs)

.PHONY: all views study inductors fixtures check test rules rules-test matching matching-test signoff clean
.DELETE_ON_ERROR:

all: views study inductors

views: $(GDS) $(LEF) $(SPICE)

$(PIPLOOM): $(SOURCES)
	$(CARGO) build --release
	@touch $@

build/gds/%.gds: cells/%.toml $(PIPLOOM)
	$(PIPLOOM) layout $< build/gds

build/lef/%.lef: cells/%.toml $(PIPLOOM)
	$(PIPLOOM) lef $< build/lef

build/spice/%.spice: cells/%.toml $(PIPLOOM)
	$(PIPLOOM) netlist $< build/spice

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
matching: views
	$(PYTHON_EXE) scripts/matching.py --cells cells build/gds/*.gds

matching-test:
	$(PYTHON_EXE) tests/matching_test.py

signoff: views
	signoff run signoff/piploom.toml

check: test rules rules-test matching matching-test
	signoff run signoff/piploom.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
