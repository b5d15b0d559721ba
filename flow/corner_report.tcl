# Slack, area and power for the ctrl_flow bench, in the final report's session
# With both corners loaded, report_worst_slack gives the worse of the two, so each corner is
# asked for by name.
set filename $::env(REPORTS_DIR)/6_corners.rpt
file delete $filename

# A corner with no timed path writes no number, which the bench refuses.
set channel [open $filename a]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -corner $corner -$side]
    if {abs($slack) < 1e6} {
      puts $channel [format "%s_slack_%s_ns %.4f" $check $corner $slack]
    } else {
      puts $channel "${check}_slack_${corner}_ns none"
    }
  }
}
close $channel

# Core and cell area, fillers left out
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set channel [open $filename a]
puts $channel [format "core_area_um2 %.1f" $core_area]
puts $channel [format "cell_area_um2 %.1f" $cell_area]
close $channel

foreach corner $::env(CORNERS) {
  set channel [open $filename a]
  puts $channel "power $corner"
  close $channel
  report_power -corner $corner >> $filename
}
