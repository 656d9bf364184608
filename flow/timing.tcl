# ------------------------------------------------------------------------------
# timing.tcl    one-corner timing of the routed MDLL logic
# ------------------------------------------------------------------------------

foreach name {TIMING_LIB TIMING_ODB TIMING_RULES TIMING_SDC TIMING_SPEF TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)

# Unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets = $unrouted"

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

set report $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

puts [format "setup slack = %.4f ns" [worst_slack -max]]
puts [format "hold slack = %.4f ns" [worst_slack -min]]
