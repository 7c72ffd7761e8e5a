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
CELLS  := CGEN_X1 MUX2_TG_X1 XOR2_TG_X1

.PHONY: all install cells cell test study check signoff template srpl-schematic clean

all: cells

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

cells: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/%.gds build/lef/%.lef: cells/%.cdl cells/%.toml tech/sg13g2_template.toml solver/limits.toml $(PLAFA) $(VENV)/installed
	$(PLAFA) build $* --python $(PY)

# one cell rebuilt whatever its age, as a fault's command does
cell: $(PLAFA) $(VENV)/installed
	$(PLAFA) build $(CELL) --python $(PY)

# the row template, measured again from the kit
template:
	$$PYTHON_EXE tech/extract_template.py

# FA_SRPL_X1's schematic through every input vector at the slow corner
srpl-schematic:
	mkdir -p build/bench
	sed 's/^M/X/' cells/FA_SRPL_X1.cdl > build/bench/FA_SRPL_X1.spice
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bench/
	cd build/bench && PDK=ihp-sg13g2 ngspice -b ../../bench/fa_srpl_schematic.sp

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

signoff: all
	signoff run signoff/core.toml -j $(JOBS)

check: all
	$(STAGE) unit-tests $(MAKE) --no-print-directory test
	$(STAGE) study $(MAKE) --no-print-directory study
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
