# ============================================================================
# limits.toml  --  test input: limits of the three test cells
# ============================================================================

[deterministic_time]
place_CGEN_X1      = 2.0
route_CGEN_X1      = 50.0
whole_CGEN_X1      = 200.0
relax_CGEN_X1      = 60.0
repair_CGEN_X1     = 20.0
place_MUX2_TG_X1   = 5.0
repair_MUX2_TG_X1  = 160.0
place_XOR2_TG_X1   = 10.0
route_XOR2_TG_X1   = 300.0
arrange_CGEN_X1     = 5.0
arrange_MUX2_TG_X1  = 5.0
arrange_XOR2_TG_X1  = 5.0

[cap]
CGEN_X1    = 400.0
MUX2_TG_X1 = 400.0
XOR2_TG_X1 = 400.0
