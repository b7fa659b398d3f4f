# Times the routed dll_ctrl with one Liberty corner loaded
read_liberty $::env(DLL_LIBERTY)
read_db $::env(DLL_RESULTS)/6_final.odb
read_sdc $::env(DLL_FLOW_DIR)/dll_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(DLL_RESULTS)/6_final.spef

# Slack
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Power with the switching of a tracking run, where one is given
if {[info exists ::env(DLL_ACTIVITY_VCD)]} {
  read_vcd -scope $::env(DLL_ACTIVITY_SCOPE) $::env(DLL_ACTIVITY_VCD)
  report_activity_annotation
  source $::env(DLL_ACTIVITY_TCL)
  report_power
}

# Cells and footprint, filler and taps left out
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
set unit [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
  }
}
set die [$block getDieArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $unit / $unit}]]"
