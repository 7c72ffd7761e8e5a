# ============================================================================
# limits.toml  --  solver test limits in deterministic time
# ============================================================================

[deterministic_time]
tiny   = 0.001
normal = 10.0
