# One Liberty corner on the routed netlist with its parasitics
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design sar_logic
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
puts "setup worst slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold worst slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "sta finished"
