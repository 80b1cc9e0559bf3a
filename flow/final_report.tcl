# per-corner slack, power at the clocks' running rates, cells and area, beside the flow's own report
set report [open $::env(REPORTS_DIR)/icefield_final.rpt w]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack_scene [sta::find_scene $corner] max]
  set hold [sta::worst_slack_scene [sta::find_scene $corner] min]
  puts $report [format "slack %s setup %.4f hold %.4f" $corner [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
}

set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP" || [string match "sg13g2_fill*" [$master getName]]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unit [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die [$block getDieArea]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" [expr {$cell_area / $unit / $unit}]]
puts $report [format "core_area_um2 %.1f" [expr {[$core dx] * [$core dy] / $unit / $unit}]]
puts $report [format "die_area_um2 %.1f" [expr {[$die dx] * [$die dy] / $unit / $unit}]]

# In lock div_clk runs at the reference's 125 MHz, so power is taken with both clocks at 8 ns and
# every input toggling once in ten clock cycles, propagated through the logic.
create_clock -name div_clk -period 8.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
close $report
set path $::env(REPORTS_DIR)/icefield_final.rpt
foreach corner $::env(CORNERS) {
  set report [open $path a]
  puts $report "power $corner"
  close $report
  report_power -corner $corner >> $path
}
