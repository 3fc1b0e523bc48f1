read_liberty $::env(OSSIQ_LIBERTY)
read_verilog $::env(OSSIQ_NETLIST)
link_design ossiq_ctrl
puts "ossiq_sta: annotation"
read_spef $::env(OSSIQ_SPEF)
report_parasitic_annotation -report_unannotated

set ::clock_tree_built 1
read_sdc $::env(OSSIQ_SDC)
set sta_recovery_removal_checks_enabled 1

puts "ossiq_sta: check_setup"
check_setup -verbose
puts "ossiq_sta: setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
puts "ossiq_sta: hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
puts "ossiq_sta: end"
