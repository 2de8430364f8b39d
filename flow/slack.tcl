# Worst setup and hold slack of the routed scarp_cancel, from the flow's final database and
# extraction at every corner of config.mk (CORNERS, <CORNER>_LIB_FILES), with early and late
# derates of 5 % on cells and nets. Run by scripts/flow.tcl through the flow's own 'make run',
# which sets the environment read here.

set corners $env(CORNERS)
define_corners {*}$corners
foreach corner $corners {
  foreach lib $env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}
read_db $env(RESULTS_DIR)/6_final.odb
read_sdc $env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS_DIR)/6_final.spef

# the derates again, whatever the SDC holds: data and clock paths alike
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

set report $env(REPORTS_DIR)/7_slack.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pin net fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pin net fanout} -digits 4 >> $report

# read by scripts/flow.tcl: the corners, then one line a corner and check, in ns
puts "slack corners $corners"
foreach corner $corners {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
