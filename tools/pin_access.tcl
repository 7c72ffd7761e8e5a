# ============================================================================
# pin_access.tcl  --  pin-access run on one cell in every flip
# ============================================================================
#
# Driven by tools/pin_access.py through PLAFA_PA_* environment variables.
# Instance names map to cell and orientation through the "pin_access:
# instance" lines, which the log parser reads.

proc env_value {name} {
  if {![info exists ::env($name)] || $::env($name) == ""} {
    error "pin_access: $name is not set"
  }
  return $::env($name)
}

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

foreach lef [env_value PLAFA_PA_LEFS] {
  read_lef $lef
}

set db     [ord::get_db]
set cell   [env_value PLAFA_PA_CELL]
set master [$db findMaster $cell]
if {$master == "NULL" || $master == ""} {
  error "pin_access: no macro $cell in the LEF files"
}
if {![string match "CORE*" [$master getType]]} {
  error "pin_access: $cell is [$master getType], not a core cell"
}
set site [$master getSite]
if {$site == "NULL" || $site == ""} {
  error "pin_access: $cell has no site"
}

set width     [$master getWidth]
set height    [$master getHeight]
set site_wide [$site getWidth]
if {$width % $site_wide != 0 || $height != [$site getHeight]} {
  error "pin_access: $cell is $width x $height, not whole sites of [$site getName]"
}

# pins left open in a later round (orientation:pin pairs), and the flips
# whose pins are checked; the others stay in place as neighbours
set skipped {}
if {[info exists ::env(PLAFA_PA_SKIP)]} {
  set skipped $::env(PLAFA_PA_SKIP)
}
set checked {R0 MY MX R180}
if {[info exists ::env(PLAFA_PA_ORIENTS)] && $::env(PLAFA_PA_ORIENTS) != ""} {
  set checked $::env(PLAFA_PA_ORIENTS)
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Each row places the cell beside itself in both of the row's flips, so that
# every pair of sides (right to left, right to right, left to left) abuts.
set rows {
  {R0 {R0 R0 MY MY R0}}
  {MX {MX MX R180 R180 MX}}
}
set columns 5

set chip  [odb::dbChip_create $db [$db getTech] top]
set block [odb::dbBlock_create $chip top]
$block setDieArea [odb::new_Rect 0 0 [expr {($columns + 2) * $width}] [expr {4 * $height}]]

set row_index 0
set ports 0
foreach row $rows {
  lassign $row row_orient orients
  set y [expr {($row_index + 1) * $height}]
  set sites [expr {($columns + 2) * $width / $site_wide}]
  odb::dbRow_create $block "row$row_index" $site 0 $y $row_orient HORIZONTAL $sites $site_wide

  set column 0
  foreach orient $orients {
    set name "u${row_index}_$column"
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient $orient
    $inst setLocation [expr {($column + 1) * $width}] $y
    $inst setPlacementStatus PLACED
    puts "pin_access: instance $name cell $cell orient $orient"

    # one net and one port per signal pin
    if {[lsearch -exact $checked $orient] < 0} {
      incr column
      continue
    }
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {[$mterm getSigType] != "SIGNAL"} {
        continue
      }
      if {[lsearch -exact $skipped "$orient:[$mterm getName]"] >= 0} {
        continue
      }
      incr ports
      set net [odb::dbNet_create $block "n_${name}_[$mterm getName]"]
      $iterm connect $net
      set port [odb::dbBTerm_create $net [$net getName]]
      $port setIoType [$mterm getIoType]
    }
    incr column
  }
  incr row_index
}

# ----------------------------------------------------------------------------
# Tracks, ports and pin access
# ----------------------------------------------------------------------------

if {$ports == 0} {
  puts "pin_access: no signal pins left to check"
} else {
  source [env_value PLAFA_PA_TRACKS]
  set_thread_count 1

  # The router crashes on ports without a shape, so they go on the die edge
  # above Metal2, well away from the cells.
  place_pins -hor_layers Metal3 -ver_layers Metal4

  set_routing_layers -signal [env_value PLAFA_PA_LAYERS]
  pin_access -verbose 1
  puts "pin_access: finished"
}
