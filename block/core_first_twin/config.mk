# ============================================================================
# config.mk  --  ORFS configuration of the kit-cell twin
# ============================================================================

export DESIGN_NAME = core_first_twin

include $(dir $(lastword $(MAKEFILE_LIST)))../flow.mk
