* selsar_core: analog blocks, interface cells and estimated wire loads between them
* The logic sits outside this level (lg_* nets), so the same core serves the
* cosimulated controller and its synthesised gates. The D and DONE pin drivers sit
* beside the core in the macro (selsar_pins below).
.subckt selsar_core vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ vdd vss

* sampling and array
xboot vin top sample vdd vss bootstrap
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac_array
xswitch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ vref vdd vss cdac_switch

* reference path
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd vss trim_ladder
xrefsel vref tap refsel ref vdd vss refsel

* comparator and its bias
xbias ibias vbp vdd vss bias
xcomp top ref clk_i comp vbp vdd vss comparator

* clock and start into the core
* The logic's clock buffer drives every flip-flop of the controller, as a tree root would.
xclkbuf clk_i clk vdd vss sg13g2_buf_4
xclklg lg_clk clk_i vdd vss sg13g2_buf_8
xstart lg_start start vdd vss sg13g2_buf_1
xcompbuf lg_comp comp vdd vss sg13g2_buf_1

* logic outputs into the analog blocks
xsample sample lg_sample vdd vss sg13g2_buf_2
xrefbuf refsel lg_refsel vdd vss sg13g2_buf_1
xdac8 dac8 lg_dac8 vdd vss sg13g2_buf_2
xdac7 dac7 lg_dac7 vdd vss sg13g2_buf_2
xdac6 dac6 lg_dac6 vdd vss sg13g2_buf_1
xdac5 dac5 lg_dac5 vdd vss sg13g2_buf_1
xdac4 dac4 lg_dac4 vdd vss sg13g2_buf_1
xdac3 dac3 lg_dac3 vdd vss sg13g2_buf_1
xdac2 dac2 lg_dac2 vdd vss sg13g2_buf_1
xdac1 dac1 lg_dac1 vdd vss sg13g2_buf_1
xdac0 dac0 lg_dac0 vdd vss sg13g2_buf_1

* estimated wire loads
* The array's own wiring comes from its extraction. Only the routes between
* blocks are estimated here: the top plate from the array's edge to the switch
* and comparator, and the pins.
xwtop top vss cparasitic c=20f
xwvin vin vss cparasitic c=40f
xwvref vref vss cparasitic c=150f
xwref ref vss cparasitic c=5f
xwtap tap vss cparasitic c=10f
xwvbp vbp vss cparasitic c=10f
xwclk clk_i vss cparasitic c=30f
xwsample sample vss cparasitic c=10f
.ends selsar_core

* output pin drivers, one sg13g2_buf_2 a pin
.subckt selsar_pins d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done vdd vss
xd9 d9 lg_d9 vdd vss sg13g2_buf_2
xd8 d8 lg_d8 vdd vss sg13g2_buf_2
xd7 d7 lg_d7 vdd vss sg13g2_buf_2
xd6 d6 lg_d6 vdd vss sg13g2_buf_2
xd5 d5 lg_d5 vdd vss sg13g2_buf_2
xd4 d4 lg_d4 vdd vss sg13g2_buf_2
xd3 d3 lg_d3 vdd vss sg13g2_buf_2
xd2 d2 lg_d2 vdd vss sg13g2_buf_2
xd1 d1 lg_d1 vdd vss sg13g2_buf_2
xd0 d0 lg_d0 vdd vss sg13g2_buf_2
xdone done lg_done vdd vss sg13g2_buf_2
.ends selsar_pins
