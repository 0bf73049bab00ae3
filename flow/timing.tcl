# Final timing of the routed counter at the slow and fast corners

set results $::env(FLOW_RESULTS)
set corners {slow fast}

read_db $results/6_final.odb

# Size
set block [ord::get_db_block]
set die [$block getDieArea]
set microns [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts [format "design: %d logic cells, die %.2f x %.2f um" $cells \
  [expr {[$die dx] / $microns}] [expr {[$die dy] / $microns}]]

# Corners
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

# Constraints and parasitics
# The SDC sets the same derate. It is set again here so that these figures
# never go without it.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
read_spef $results/6_final.spef

check_setup -verbose

# Paths
foreach corner $corners {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
}

# Worst slacks
foreach corner $corners {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts [format "slack_ns %s %s %.4f" $corner $check $slack]
  }
}
