* selsar: the macro with its controller cosimulated by d_cosim (Verilator)
* The deck defines the model sar_logic_cosim, which names the compiled library
* build/cosim/sar_cosim.so (make cosim).
.subckt selsar vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss
xcore vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ vdd vss selsar_core
xlogic lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done
+ vdd vss sar_logic_bridged
xpins d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done vdd vss selsar_pins
.ends selsar

* The converter without the D and DONE pin drivers: its d and done ports are the
* controller's own outputs. Decks that judge codes or analog nodes use it, because
* the 22 cells of the drivers and their loads cost about 30% of a conversion's CPU.
.subckt selsar_converter vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss
xcore vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ vdd vss selsar_core
xlogic lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ vdd vss sar_logic_bridged
.ends selsar_converter

* the cosimulated controller with its bridges, on the gate netlist's ports
* Vectors are listed most significant bit first.
.subckt sar_logic_bridged lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done vdd vss
abridge_in [lg_comp lg_start lg_clk] [dcomp dstart dclk] selsar_to_logic
acosim [dcomp dstart dclk]
+ [ddone dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0 drefsel dsample]
+ sar_logic_cosim
abridge_out [ddone dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0 drefsel dsample]
+ [lg_done lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0
+  lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0 lg_refsel lg_sample]
+ selsar_from_logic
.ends sar_logic_bridged

* bridges at the logic boundary
* Thresholds track the supply so that a slow edge from a kit cell is read once.
.model selsar_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
.model selsar_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
