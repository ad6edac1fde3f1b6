PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
THRESH := target/release/thresh
STEP := .ci/step
JOBS := $(shell nproc)

CELLS_OF = $(shell $(PYTHON) -c 'import tomllib; print(*[c["name"] for c in tomllib.load(open("cells/library.toml", "rb"))["cell"] if c["kind"] in "$(1)".split()])')
LOGIC := $(call CELLS_OF,logic)
HOLDING := $(shell $(PYTHON) -c 'import tomllib; print(*[c["name"] for c in tomllib.load(open("cells/library.toml", "rb"))["cell"] if c.get("hysteresis")])')
CELLS := $(call CELLS_OF,logic tap fill)
INPUTS := template.toml cells/library.toml
CHAR := $(wildcard char/*.py)
EXTRACTED := $(foreach c,$(LOGIC),build/extracted/$(c).spice)
CONFIG := signoff/ember_thresh.toml
SITE_NM := $(shell $(PYTHON) -c 'import tomllib; print(tomllib.load(open("template.toml", "rb"))["site"]["width"])')
# The width in sites of a LEF macro: its first SIZE x BY y line, x in um over the site width
LEF_SITES = awk -v site_nm=$(SITE_NM) '$$1 == "SIZE" && $$3 == "BY" { \
	um = $$2; sites = um * 1000 / site_nm; n = int(sites + 0.5); \
	if (n < 1 || sites - n > 1e-6 || n - sites > 1e-6) { bad = 1; exit } found = 1; print n; exit } \
	END { if (bad) { print FILENAME ": SIZE " um " um is not a whole number of sites" > "/dev/stderr"; exit 1 } \
	if (!found) { print FILENAME ": no SIZE x BY y line" > "/dev/stderr"; exit 1 } }'

export THRESH
export SOLVER_PYTHON := $(abspath $(VPY))

.SECONDARY:
.PHONY: all setup library views test unit rebuild demo-sim interpolation second-opinions sizing sizing-check template-rows widths cut-check starts signoff bench-char bench-solve fault-draw clean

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
library: $(foreach c,$(CELLS),build/gds/$(c).gds) build/lef/ThreshSite.lef build/flow/make_tracks.tcl build/flow/tapcell.tcl widths build/views/done

# Every cell has a model, TAP and FILL1 included, and both solvers decide its width
build/model/%.smt2 build/model/%.pbtxt build/model/%.place.smt2 build/model/%.place.pbtxt build/model/%.master.smt2 build/model/%.master.pbtxt &: $(INPUTS) $(THRESH)
	$(THRESH) model $*

SOLVE := solve/solve_cell.py solve/run_solver.py solve/search.py $(STAMP)

# The build searches no width. Each solver holds its committed start (cells/starts/CELL.SOLVER.json, written
# by make starts): the routed solution of its own search, the certificate of each narrower width, checked by
# its model digests and one master solve, and the narrower widths the search left unproven. A missing start,
# one that no longer holds or a stale certificate fails and names make starts. CP-SAT draws the start as it is.
START = $(if $(wildcard cells/starts/$(1).json),--start cells/starts/$(1).json)
.SECONDEXPANSION:
build/solve/%.cpsat.json: build/model/%.pbtxt build/model/%.master.pbtxt $(SOLVE) $$(wildcard cells/starts/$$*.cpsat.json)
	$(VPY) solve/solve_cell.py build/model $* cpsat --out build/solve --thresh $(THRESH) $(call START,$*.cpsat)

# A cell that CP-SAT builds from a start and z3 has none for: z3 checks CP-SAT's solution at CP-SAT's width,
# which needs the row plan:model:z3_search:CELL (thresh widths).
WITNESS = $(if $(wildcard cells/starts/$(1).z3.json),,$(if $(wildcard cells/starts/$(1).cpsat.json),build/solve/$(1).cpsat.json))
build/solve/%.z3.json: build/model/%.smt2 build/model/%.master.smt2 $(SOLVE) $$(wildcard cells/starts/$$*.z3.json) $$(call WITNESS,$$*)
	$(VPY) solve/solve_cell.py build/model $* z3 --out build/solve --thresh $(THRESH) $(call START,$*.z3) \
		$(if $(call WITNESS,$*),--witness $(call WITNESS,$*))

$(foreach c,$(CELLS),build/gds/$(c).gds): build/gds/%.gds: build/solve/%.cpsat.json build/solve/%.z3.json $(INPUTS) $(THRESH)
	$(THRESH) draw $*

# A fault build of a patched model, e.g. make fault-draw CELL=TH22_X1: the model is solved by CP-SAT at the
# clean cell's width, read from the committed LEF (SIZE x BY y, x over the site width), and drawn.
fault-draw: setup
	@test -n "$(CELL)" || { echo "fault-draw: name the cell, e.g. make fault-draw CELL=TH22_X1" >&2; exit 1; }
	@test -f lef/$(CELL).lef || { echo "fault-draw: lef/$(CELL).lef is missing, so the clean width is unknown" >&2; exit 1; }
	sites=$$($(LEF_SITES) lef/$(CELL).lef) && \
	$(THRESH) model $(CELL) && \
	$(VPY) solve/solve_cell.py build/model $(CELL) cpsat --out build/solve --thresh $(THRESH) --width $$sites && \
	$(THRESH) draw $(CELL)

build/lef/ThreshSite.lef build/flow/make_tracks.tcl build/flow/tapcell.tcl &: $(INPUTS) $(THRESH)
	$(THRESH) site

# CHARACTERISATION AND VIEWS
$(EXTRACTED) &: $(foreach c,$(LOGIC),build/gds/$(c).gds cells/cdl/$(c).cdl) $(CONFIG)
	signoff extract $(CONFIG) $(LOGIC)

build/char/done: $(EXTRACTED) $(CHAR) $(STAMP) $(THRESH) signoff/ember_thresh.limits.toml
	$(VPY) -m char.characterise $(LOGIC)
	touch $@

build/views/done: build/char/done $(foreach c,$(CELLS),build/gds/$(c).gds)
	$(VPY) -m char.liberty
	$(VPY) -m char.verilog
	$(VPY) -m char.datasheet
	mkdir -p $(@D) && touch $@

# Each solver's solution, certificates and unproven widths as the build's starts, the cut check's starts
# searched without the cut, and CP-SAT's starts of the template test layout. A start that the build holds is
# kept and the rest are searched, widest first or with FROM_BOUND=1 from the placement bound up; NO_STARTS=1
# searches every one anew. STARTS="TH22R_X1 ..." names the cells, and then the template test layout is left out.
CUT_CELLS := TH22_X1 TH22N_X1
ROWS_LIBRARY := tests/cases/template_rows/library.toml
NOCUT = $(if $(STARTS),$(filter $(CUT_CELLS),$(STARTS)),$(CUT_CELLS))
STARTS_OPTIONS = $(if $(NO_STARTS),--fresh) $(if $(FROM_BOUND),--from-bound)
starts: setup $(foreach c,$(CELLS),build/model/$(c).pbtxt)
	$(VPY) solve/start_file.py $(or $(STARTS),$(CELLS)) --jobs $(JOBS) $(STARTS_OPTIONS)
	$(if $(NOCUT),$(VPY) solve/start_file.py $(NOCUT) --solvers cpsat --drop cut --out cells/starts/nocut \
		--jobs $(JOBS) $(STARTS_OPTIONS))
	$(if $(STARTS),,$(THRESH) model --library $(ROWS_LIBRARY) --out build/template_rows && \
		$(VPY) solve/start_file.py INV_FULL TAP --solvers cpsat --library $(ROWS_LIBRARY) \
		--models build/template_rows/model --out tests/cases/template_rows/starts --work build/starts/template_rows \
		--jobs $(JOBS) $(STARTS_OPTIONS))

views: library
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/verilog/
	cp build/datasheets/*.md doc/datasheets/

widths: $(foreach c,$(CELLS),build/solve/$(c).z3.json build/solve/$(c).cpsat.json)
	$(THRESH) widths

# DEMO
FLOW_PLATFORM := build/flow/platform
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_FILES := lef/sg13g2_tech.lef setRC.tcl fastroute.tcl rcx_patterns.rules sg13g2.lyt sg13g2.map
DEMO_RUN ?= build/demo
DEMO_LIBS := build/lib/ember_thresh_tt_1p20V_25C.lib build/lib/ember_thresh_ss_1p08V_125C.lib

.PHONY: demo

$(FLOW_PLATFORM)/config.mk: flow/config.mk flow/pdn.tcl build/flow/tapcell.tcl build/flow/make_tracks.tcl
	rm -rf $(@D)
	mkdir -p $(@D)/lef
	for file in $(KIT_FILES); do cp $(KIT_PLATFORM)/$$file $(@D)/$$file || exit 1; done
	cp flow/pdn.tcl build/flow/tapcell.tcl build/flow/make_tracks.tcl $(@D)/
	cp flow/config.mk $@

# Every run starts without the flow folders of an older run, so no stage is taken over from it
demo: library $(FLOW_PLATFORM)/config.mk
	$(PYTHON) flow/check_netlist.py demo/rtl/ncl_demo.v --lef build/lef/*.lef --liberty $(DEMO_LIBS)
	rm -rf $(addprefix $(DEMO_RUN)/,logs objects reports results)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath demo/config.mk) \
		WORK_HOME=$(abspath $(DEMO_RUN)) NUM_CORES=$(JOBS) finish
	$(PYTHON_EXE) flow/rail_pad.py $(DEMO_RUN)/results/ihp-sg13g2/ncl_demo/base/6_final.gds template.toml

# TESTS
test: setup
	$(STEP) unit $(MAKE) --no-print-directory unit
	$(STEP) rebuild $(MAKE) --no-print-directory rebuild
	$(STEP) interpolation $(MAKE) --no-print-directory interpolation
	$(STEP) second-opinions $(MAKE) --no-print-directory second-opinions
	$(STEP) cut-check $(MAKE) --no-print-directory cut-check
	$(STEP) sizing-check $(MAKE) --no-print-directory sizing-check
	$(STEP) template-rows $(MAKE) --no-print-directory template-rows
	$(STEP) demo $(MAKE) --no-print-directory demo
	$(STEP) demo-sim $(MAKE) --no-print-directory demo-sim
	$(STEP) signoff $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit: setup
	cargo test --release --locked --quiet
	$(VPY) -m pytest -q -n $(JOBS) --durations=10 tests

rebuild:
	rm -rf build
	$(MAKE) --no-print-directory -j$(JOBS) library
	cmp flow/make_tracks.tcl build/flow/make_tracks.tcl
	cmp flow/tapcell.tcl build/flow/tapcell.tcl
	for sheet in doc/datasheets/*.md; do cmp $$sheet build/datasheets/$$(basename $$sheet) || exit 1; done

# Gate-level run of ncl_demo with random delays, one Icarus run a seed
demo-sim: setup
	$(VPY) demo/tb/run.py

# TH22_X1 and TH22N_X1 hold their starts searched without the cut bound at the build's widths, and each of
# those solutions holds in the model with the cut.
cut-check: library
	$(VPY) solve/cut_check.py $(CUT_CELLS)

# Every arc of every logic cell at the centre of each cell of its grid and at the stated load, against the
# Liberty read bilinearly
interpolation: library
	$(VPY) -m char.interpolation $(LOGIC)

second-opinions: library
	$(VPY) -m char.second_opinion

sizing-check: library
	$(VPY) -m char.sizing --check --lib build/lib $(HOLDING)

# The sizing study of one gate on its schematic, e.g. make sizing CELL=TH22_X1
sizing: setup
	$(VPY) -m char.sizing $(CELL)

bench-solve: setup
	$(VPY) solve/bench.py

bench-char: library
	$(VPY) -m char.bench $(LOGIC)

template-rows: setup
	$(PYTHON_EXE) tests/cases/template_rows/build.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
