# Final timing of the routed sequencer at one Liberty corner (OpenSTA, one corner a session):
# the flow's routed netlist and SPEF, flow/constraint.sdc (8 MHz clock, 5% derate), propagated
# clocks. Run by scripts/flow.sh with FLOW_LIB, FLOW_NETLIST, FLOW_SPEF and FLOW_SDC set.
# Prints RESULT lines: setup and hold slack (ns) with the derate, the same without it (which must be
# larger, so the derate did act), and the counts that show the design was timed at all.
foreach v {FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($v)] || ![file exists $::env($v)] } {
    puts "ERROR: $v not set or missing"
    exit 1
  }
}
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design amaquad_seq
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation
check_setup -verbose

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set registers [llength [all_registers -edge_triggered]]
set gates [llength [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *]]
set setup [worst_slack -max]
set hold [worst_slack -min]
set max_paths [llength [find_timing_paths -path_delay max -group_path_count 100]]
set min_paths [llength [find_timing_paths -path_delay min -group_path_count 100]]
unset_timing_derate
set setup_0 [worst_slack -max]
set hold_0 [worst_slack -min]

puts "RESULT registers $registers"
puts "RESULT clock_gates $gates"
puts "RESULT max_paths $max_paths"
puts "RESULT min_paths $min_paths"
puts [format "RESULT setup_slack %.4f" $setup]
puts [format "RESULT hold_slack %.4f" $hold]
puts [format "RESULT setup_slack_no_derate %.4f" $setup_0]
puts [format "RESULT hold_slack_no_derate %.4f" $hold_0]
puts "END sta_corner"
