read_db $::env(COUNTER_RESULTS)/6_final.odb

drt::check_drc -output_file $::env(COUNTER_OUT)_drc.rpt
set antenna_nets [check_antennas -report_file $::env(COUNTER_OUT)_antennas.rpt]

# cells other than fillers
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($micron) ** 2}]
}

set core [$block getCoreArea]
set die [$block getDieArea]
set figures [open $::env(COUNTER_OUT).txt w]
puts $figures "antenna_nets = $antenna_nets"
puts $figures "cell_count = $cells"
puts $figures "cell_area_um2 = $cell_area"
puts $figures "core_area_um2 = [expr {[$core dx] * [$core dy] / double($micron) ** 2}]"
puts $figures "die_area_um2 = [expr {[$die dx] * [$die dy] / double($micron) ** 2}]"
close $figures
