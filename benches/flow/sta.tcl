# Timing of the routed lade_cal at one Liberty corner, with its extracted parasitics

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design lade_cal
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# figures, read by figures.py
puts "figure setup_ns [format %.4f [worst_slack -max]]"
puts "figure hold_ns [format %.4f [worst_slack -min]]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure end 1"
