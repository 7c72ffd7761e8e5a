# ============================================================================
# final_paths.tcl  --  worst setup paths of the routed block
# ============================================================================

# one path per endpoint, worst first, with four digits
set report $::env(REPORTS_DIR)/6_block_paths.rpt
set out [open $report w]
puts $out "block worst paths of $::env(DESIGN_NAME)"
close $out
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 \
  -fields {slew cap fanout} -digits 4 >> $report
