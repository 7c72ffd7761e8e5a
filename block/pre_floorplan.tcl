# ============================================================================
# pre_floorplan.tcl  --  supply connections and do-not-touch marks
# ============================================================================

# supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# project cells
# Repair would otherwise resize or swap these instances for kit cells.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $::env(DONT_TOUCH_MASTERS) [[$inst getMaster] getName]] >= 0 } {
    set_dont_touch [get_cells [$inst getName]]
    incr kept
  }
}
puts "pre_floorplan: $kept instances of $::env(DONT_TOUCH_MASTERS) marked dont_touch"
