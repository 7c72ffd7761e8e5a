# ============================================================================
# config.mk  --  ORFS configuration of the first-form core block
# ============================================================================

export DESIGN_NAME = core_first

include $(dir $(lastword $(MAKEFILE_LIST)))../flow.mk

# project cells
export ADDITIONAL_LEFS      = $(foreach cell,$(PLAFA_CELLS),$(CELL_LEF_DIR)/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(PLAFA_CELLS),$(CELL_GDS_DIR)/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(CELL_LIB_DIR)/plafa_core_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CELL_LIB_DIR)/plafa_core_slow_1p08V_125C.lib
