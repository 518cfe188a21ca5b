# one corner a session, as sign-off times them: CORNER_LIB, RCX_RULES, RESULTS, SDC from the environment
suppress_message STA 1212
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
set_operating_conditions -analysis_type on_chip_variation

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_nets [check_antennas]"

# logic cells, without taps, fill and decap
set count 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(tapvpwrvgnd|fill|decap)_} [$master getName]]} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
puts "cells $count"
puts "cell_area_um2 [format %.1f [expr {$area / 1e6}]]"
