# One corner of the routed tx_logic, its own session

foreach lib_file $::env(TIMING_LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

puts "== units"
report_units

puts "== setup"
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 2

puts "== hold"
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 2

# Derate as the timer holds it
puts "== derate"
write_sdc -no_timestamp $::env(TIMING_REPORT_DIR)/readback.sdc
set readback [open $::env(TIMING_REPORT_DIR)/readback.sdc]
foreach line [split [read $readback] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts $line
  }
}
close $readback

puts "== area"
report_design_area

puts "== cells"
set cell_count 0
foreach inst [[ord::get_db_block] getInsts] {
  set type [[$inst getMaster] getType]
  if { [string match "CORE*" $type] && $type ni {CORE_SPACER CORE_WELLTAP} } {
    incr cell_count
  }
}
puts "cells $cell_count"

puts "== checks"
check_setup -verbose
puts "== end"
