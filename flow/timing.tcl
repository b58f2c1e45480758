foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design $::env(TIMING_TOP)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# late paths 5% slower and early paths 5% faster, whatever the sdc says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
