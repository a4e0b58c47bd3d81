# sar_logic at 2.8 MHz
current_design sar_logic

set clk_period 357.142857
create_clock -name clk -period $clk_period [get_ports clk]
set half_period [expr {$clk_period / 2}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's SR latch settles within 60 ns of the falling edge and is read
# on the next rising edge, so its budget counts from the falling edge.
set_input_delay -clock clk -clock_fall -max 60 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# START is launched by the SoC on the rising edge. We allow it half a cycle, and
# take no credit for the SoC's own clock-to-output on hold.
set_input_delay -clock clk -max $half_period [get_ports start]
set_input_delay -clock clk -min 0 [get_ports start]

# The bottom-plate switches and the preamp share the first half cycle, and the
# switches need 90 ns of it to settle. The logic gets 10 ns from the rising edge
# to its outputs, so the output delay leaves that much of the period.
set switch_outputs [get_ports {dac[*] sample refsel}]
set_output_delay -clock clk -max [expr {$clk_period - 10}] $switch_outputs
set_output_delay -clock clk -min 0 $switch_outputs

# D and DONE are read by the SoC on the next rising edge, which leaves it half a cycle
set soc_outputs [get_ports {d[*] done}]
set_output_delay -clock clk -max $half_period $soc_outputs
set_output_delay -clock clk -min 0 $soc_outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
