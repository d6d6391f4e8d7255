set path $::env(REPORTS_DIR)/6_final_checks.rpt
set report [open $path w]
close $report

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $path
  }
}

# ANTENNAS AND SIZE
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE" } {
    incr cells
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
  }
}
set antennas [check_antennas]

set report [open $path a]
puts $report "antenna violations $antennas"
puts $report "logic cells $cells"
puts $report [format "logic cell area %.1f um2" $area]
puts $report [format "die %.2f by %.2f um" [ord::dbu_to_microns [[$block getDieArea] dx]] \
  [ord::dbu_to_microns [[$block getDieArea] dy]]]
close $report
