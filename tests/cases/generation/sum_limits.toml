# ============================================================================
# sum_limits.toml  --  test input: limits and caps, each summing to 650.5 units
# ============================================================================

[deterministic_time]
place_XOR2_TG_X1  = 10.0
route_XOR2_TG_X1  = 300.0
repair_XOR2_TG_X1 = 180.0
place_study       = 155.5
arrange_XOR2_TG_X1  = 5.0

[cap]
XOR2_TG_X1 = 400.0
MUX2_TG_X1 = 250.5
