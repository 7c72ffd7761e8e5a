# ============================================================================
# Makefile  --  core block and kit twin through OpenROAD-flow-scripts
# ============================================================================

SHELL      := /bin/bash
BLOCK_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PLAFA_ROOT := $(abspath $(BLOCK_DIR)/..)
BUILD      := $(PLAFA_ROOT)/build/block
FLOW_HOME  ?= /opt/orfs/flow
PYTHON     ?= python3
DESIGNS    := core_first core_first_twin

# project cell views; point these at build/lef and build/gds for a newer build
CELL_LEF_DIR ?= $(PLAFA_ROOT)/views/lef
CELL_GDS_DIR ?= $(PLAFA_ROOT)/build/gds
CELL_LIB_DIR ?= $(PLAFA_ROOT)/views
NUM_CORES    ?= 4
export CELL_LEF_DIR CELL_GDS_DIR CELL_LIB_DIR NUM_CORES

.PHONY: all flows summary clean $(DESIGNS)

# One design at a time, so the flow never holds more than NUM_CORES cores.
.NOTPARALLEL:

all: flows summary

flows: $(DESIGNS)

# ----------------------------------------------------------------------------
# one flow run per design, from a clean folder
# ----------------------------------------------------------------------------

# A failing flow is recorded in flow.status rather than stopping make, so the
# other design still runs and the summary reports how far each one got.
$(DESIGNS):
	rm -rf $(BUILD)/$@
	mkdir -p $(BUILD)/$@
	cd $(BUILD)/$@ && \
	/usr/bin/time -v -o time.txt \
	    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	        DESIGN_CONFIG=$(BLOCK_DIR)/$@/config.mk WORK_HOME=$(BUILD)/$@ \
	        FLOW_VARIANT=base finish > flow.log 2>&1; \
	echo $$? > flow.status
	@echo "$@: flow exit status $$(cat $(BUILD)/$@/flow.status), log $(BUILD)/$@/flow.log"

# ----------------------------------------------------------------------------
# summary
# ----------------------------------------------------------------------------

# re-reads the reports of the last runs
summary:
	$(PYTHON) $(BLOCK_DIR)/summary.py --build $(BUILD) --json $(BUILD)/summary.json \
	    --cell-lef-dir $(CELL_LEF_DIR) $(DESIGNS)

clean:
	rm -rf $(BUILD)
