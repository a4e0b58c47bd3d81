# OpenSTA power of the controller with the activities of the power bench's conversions
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_logic
create_clock -name clk -period $::env(PERIOD_NS) [get_ports clk]

if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
}

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_power -digits 4
