* selsar: the macro with its controller as synthesised kit gates
* The gates come from build/logic/sar_logic_gates.spice (make logic).
.subckt selsar vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss
xcore vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ vdd vss selsar_core
xlogic lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done
+ vdd vss sar_logic
xpins d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done vdd vss selsar_pins
.ends selsar
