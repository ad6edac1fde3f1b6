PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
THRESH := target/release/thresh
STEP := .ci/step
JOBS := $(shell nproc)

CELLS_OF = $(shell $(PYTHON) -c 'import tomllib; print(*[c["name"] for c in tomllib.load(open("cells/library.toml", "rb"))["cell"] if c["kind"] in "$(1)".split()])')
LOGIC := $(call CELLS_OF,logic)
CELLS := $(call CELLS_OF,logic tap fill)
INPUTS := template.toml cells/library.toml

export THRESH
export SOLVER_PYTHON := $(abspath $(VPY))

.SECONDARY:
.PHONY: all setup library test unit rebuild template-rows widths signoff clean

all: setup library

# SET-UP
setup: $(STAMP) $(THRESH)

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

$(THRESH): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	cargo build --release --locked --quiet

# LIBRARY
library: $(foreach c,$(CELLS),build/gds/$(c).gds) build/lef/ThreshSite.lef build/flow/make_tracks.tcl widths

build/model/%.smt2 build/model/%.pbtxt: $(INPUTS) $(THRESH)
	$(THRESH) model $*

build/solve/%.z3.json: build/model/%.smt2 solve/run_solver.py $(STAMP)
	$(VPY) solve/run_solver.py $< --out build/solve

build/solve/%.cpsat.json: build/model/%.pbtxt solve/run_solver.py $(STAMP)
	$(VPY) solve/run_solver.py $< --out build/solve

$(foreach c,$(LOGIC),build/gds/$(c).gds): build/gds/%.gds: build/solve/%.cpsat.json build/solve/%.z3.json
	$(THRESH) draw $*

build/gds/%.gds: $(INPUTS) $(THRESH)
	$(THRESH) draw $*

build/lef/ThreshSite.lef build/flow/make_tracks.tcl &: template.toml $(THRESH)
	$(THRESH) site

widths: $(foreach c,$(LOGIC),build/solve/$(c).z3.json build/solve/$(c).cpsat.json)
	$(THRESH) widths

# TESTS
test: setup
	$(STEP) unit $(MAKE) --no-print-directory unit
	$(STEP) rebuild $(MAKE) --no-print-directory rebuild
	$(STEP) template-rows $(MAKE) --no-print-directory template-rows
	$(STEP) signoff $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit: setup
	cargo test --release --locked --quiet
	$(VPY) -m pytest -q tests

rebuild:
	rm -rf build
	$(MAKE) --no-print-directory -j$(JOBS) library
	cmp flow/make_tracks.tcl build/flow/make_tracks.tcl

template-rows: setup
	$(PYTHON_EXE) tests/cases/template_rows/build.py

signoff:
	signoff run signoff/ember_thresh.toml

clean:
	rm -rf build
