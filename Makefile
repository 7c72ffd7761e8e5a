# ============================================================================
# Makefile  --  every cell and view; check runs the tests and the sign-off
# ============================================================================

SHELL  := /bin/bash
JOBS   ?= $(shell nproc)
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
PLAFA  := plafa/target/release/plafa
STAGE  := tools/stage.sh
CELLS  := CGEN_X1 MUX2_TG_X1 XOR2_TG_X1 FA_MIR_X1 FA_SRPL_X1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
LIBRARY := plafa_core

.PHONY: all install cells cell sets views characterise publish pin-access block test study check signoff template srpl-schematic srpl-latch clean

# a layout whose LEF fails the access-track count is not kept
.DELETE_ON_ERROR:

all: cells views

# ---------------------------------------------------------------------------
# tools: the pinned Python environment and the generator
# ---------------------------------------------------------------------------

install: $(VENV)/installed $(PLAFA)

$(VENV)/installed: solver/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r solver/requirements.txt
	touch $@

$(PLAFA): plafa/Cargo.toml plafa/Cargo.lock $(wildcard plafa/src/*.rs)
	cargo build --release --locked --quiet --manifest-path plafa/Cargo.toml

# ---------------------------------------------------------------------------
# cells: layout and LEF from each schematic
# ---------------------------------------------------------------------------

cells: build/reports/generation.rst

# each build's log is kept for the generation report
build/gds/%.gds build/lef/%.lef: cells/%.cdl cells/%.toml tech/sg13g2_template.toml solver/limits.toml tools/access_tracks.py tools/lefread.py $(PLAFA) $(VENV)/installed
	@mkdir -p build/logs
	set -o pipefail; $(PLAFA) build $* --python $(PY) | tee build/logs/$*.log
	set -o pipefail; $(PY) tools/access_tracks.py build/lef/$*.lef --need 2 | tee -a build/logs/$*.log

# model sizes, efforts against limits and routing figures of every cell
build/reports/generation.rst: $(foreach c,$(CELLS),build/gds/$(c).gds) tools/generation_report.py doc/reports/row_sets_table.rst
	@mkdir -p $(@D)
	$(PY) tools/generation_report.py $(foreach c,$(CELLS),build/logs/$(c).log) --limits solver/limits.toml --budget 12 \
	    --row-sets doc/reports/row_sets_table.rst \
	    --run "make cells on $$(git describe --always --dirty 2>/dev/null || echo 'an unknown commit'), $(JOBS) jobs" --out $@

# one cell rebuilt whatever its age, as a fault's command does
cell: $(PLAFA) $(VENV)/installed
	$(PLAFA) build $(CELL) --python $(PY)

# every cell again in the other row set, in a copy under build/sets/second with its
# caps raised to SETS_CAP, against this tree's logs and committed typical Liberty
SETS_CAP    := 600
# the cells described in the first set; CGEN_X1 and FA_SRPL_X1 are in the second, and the
# variant tool writes second-set variants only
SETS_CELLS  := MUX2_TG_X1 XOR2_TG_X1 FA_MIR_X1
KIT_TYPICAL  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(TYPICAL).lib

sets: build/reports/row_sets.rst

build/reports/row_sets.rst: $(foreach c,$(SETS_CELLS),build/gds/$(c).gds) tools/row_sets.sh tools/row_set_variant.py tools/row_set_report.py
	tools/row_sets.sh second --fresh --logs build/logs --cap $(SETS_CAP) --jobs $(JOBS) $(SETS_CELLS)
	$(PY) tools/row_set_report.py --cells $(SETS_CELLS) --set first build/logs views/lib solver/limits.toml \
	    --set second build/sets/second/build/logs build/sets/second/build/views/lib build/sets/second/solver/limits.toml \
	    --kit-lib $(KIT_TYPICAL) \
	    --run "make sets on $$(git describe --always --dirty 2>/dev/null || echo 'an unknown commit')" --out $@

# OpenROAD's pin access on every built cell in every flip
pin-access: $(foreach c,$(CELLS),build/lef/$(c).lef)
	$(PY) tools/pin_access.py $^ --work build/access

# ---------------------------------------------------------------------------
# views: extraction, characterisation, Liberty and Verilog
# ---------------------------------------------------------------------------

EXTRACTED := $(foreach c,$(CELLS),build/extracted/$(c).spice)
CHAR_SRC  := char/characterise.py char/cellfunc.py char/spice.py signoff/kit.toml
LIBS      := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),build/views/lib/$(c)__$(k).lib) build/views/$(LIBRARY)_$(k).lib)
VERILOG   := $(foreach c,$(CELLS),build/views/verilog/$(c).v)

views: $(LIBS) $(VERILOG)

build/extracted/%.spice: build/gds/%.gds build/lef/%.lef cells/%.cdl
	signoff extract signoff/core.toml $*

# every cell and corner in one pool of ngspice runs
build/char/stamp: $(EXTRACTED) $(CHAR_SRC) $(foreach c,$(CELLS),cells/$(c).toml) $(VENV)/installed
	$(PY) char/characterise.py $(CELLS) --jobs $(JOBS)
	touch $@

characterise: build/char/stamp

$(LIBS) &: build/char/stamp char/liberty.py
	$(PY) char/liberty.py $(CELLS) $(foreach k,$(CORNERS),--corner $(k)) --merged $(LIBRARY)

# Verilog delays come from the committed typical Liberty, never the rebuilt one
build/views/verilog/%.v: views/lib/%__$(TYPICAL).lib cells/%.cdl char/verilog.py char/libread.py
	@mkdir -p $(@D)
	$(PY) char/verilog.py --liberty $< --cell $* --out $@ \
	    --ports "$$(awk 'toupper($$1) == ".SUBCKT" { for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") printf "%s ", $$i }' cells/$*.cdl)"

# rebuilt views into views/, Liberty first because the Verilog reads it
publish: $(LIBS) $(foreach c,$(CELLS),build/lef/$(c).lef)
	mkdir -p views/lib views/lef views/verilog
	cp build/views/lib/*.lib views/lib/
	cp build/views/$(LIBRARY)_*.lib views/
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) views/lef/
	$(MAKE) --no-print-directory $(VERILOG)
	cp $(VERILOG) views/verilog/

# ---------------------------------------------------------------------------
# core block and its kit twin through OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

BLOCK_SRC := block/Makefile block/flow.mk block/core.sdc block/summary.py $(wildcard block/*.v block/*.tcl block/*/config.mk)

block: build/block/summary.json

build/block/summary.json: $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef) $(LIBS) $(BLOCK_SRC)
	$(MAKE) --no-print-directory -C block PYTHON=$(abspath $(PY)) NUM_CORES=$(JOBS) \
	    CELL_LEF_DIR=$(abspath build/lef) CELL_GDS_DIR=$(abspath build/gds) CELL_LIB_DIR=$(abspath build/views)

# the row template, measured again from the kit
template:
	$$PYTHON_EXE tech/extract_template.py

# FA_SRPL_X1's schematic through every input vector at the slow corner
srpl-schematic:
	mkdir -p build/bench
	sed 's/^M/X/' cells/FA_SRPL_X1.cdl > build/bench/FA_SRPL_X1.spice
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bench/
	cd build/bench && PDK=ihp-sg13g2 ngspice -b ../../bench/fa_srpl_schematic.sp

# FA_SRPL_X1's latch NMOS swept in the second row set, three decks at a time
srpl-latch:
	$(PYTHON) bench/fa_srpl_latch.py --jobs 3

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

test: install
	cargo test --release --locked --quiet --lib --manifest-path plafa/Cargo.toml
	$(PY) -m pytest -q tests

# placement model against exhaustive search: generated cases and every library cell
STUDY_CASES := $(sort $(wildcard tests/cases/placement/*.cdl)) $(sort $(wildcard cells/*.cdl))

study: install
	$(PLAFA) study doc/reports/placement_vs_exhaustive.rst $(STUDY_CASES) --python $(PY) --jobs $(JOBS)

signoff: all block
	signoff run signoff/core.toml -j $(JOBS)

check: all
	$(STAGE) unit-tests $(MAKE) --no-print-directory test
	$(STAGE) study $(MAKE) --no-print-directory study
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
