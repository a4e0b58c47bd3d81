selsar power gates: the controller as kit gates, replayed from the converter run
* gates_run.spice, written by the command bench, holds the corner, the kit cells,
* the routed gates with their wire capacitance, the recorded clk_i, start and comp
* as sources, and the window.

.include gates_run.spice

* A 1 Tohm shunt on every node got the gates alone through clock edges where
* they had stopped with 'timestep too small'. It draws 1.2 pA at most.
.option rshunt=1e12

* supplies
* vlogic feeds the gates and vdrive the copies of the core's input cells that
* drive them. vtwin feeds a second, unloaded set of those copies, which is what
* the converter run already counted, so the bench subtracts it. vload feeds the
* core's output cells and is not counted, because the converter run counts them.
vlogic vlogic 0 {vdd}
vdrive vdrive 0 {vdd}
vtwin vtwin 0 {vdd}
vload vload 0 {vdd}

* input cells as in selsar_core
xclklg lg_clk clk_i vdrive 0 sg13g2_buf_8
xstart lg_start start vdrive 0 sg13g2_buf_1
xcompbuf lg_comp comp vdrive 0 sg13g2_buf_1

* the same cells unloaded, as in the converter run
xclktwin twin_clk clk_i vtwin 0 sg13g2_buf_8
xstarttwin twin_start start vtwin 0 sg13g2_buf_1
xcomptwin twin_comp comp vtwin 0 sg13g2_buf_1

xlogic lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done
+ vlogic 0 sar_logic

* output cells as in selsar_core
xsample sample lg_sample vload 0 sg13g2_buf_2
xrefbuf refsel lg_refsel vload 0 sg13g2_buf_1
xdac8 dac8 lg_dac8 vload 0 sg13g2_buf_2
xdac7 dac7 lg_dac7 vload 0 sg13g2_buf_2
xdac6 dac6 lg_dac6 vload 0 sg13g2_buf_1
xdac5 dac5 lg_dac5 vload 0 sg13g2_buf_1
xdac4 dac4 lg_dac4 vload 0 sg13g2_buf_1
xdac3 dac3 lg_dac3 vload 0 sg13g2_buf_1
xdac2 dac2 lg_dac2 vload 0 sg13g2_buf_1
xdac1 dac1 lg_dac1 vload 0 sg13g2_buf_1
xdac0 dac0 lg_dac0 vload 0 sg13g2_buf_1
xd9 d9 lg_d9 vload 0 sg13g2_buf_2
xd8 d8 lg_d8 vload 0 sg13g2_buf_2
xd7 d7 lg_d7 vload 0 sg13g2_buf_2
xd6 d6 lg_d6 vload 0 sg13g2_buf_2
xd5 d5 lg_d5 vload 0 sg13g2_buf_2
xd4 d4 lg_d4 vload 0 sg13g2_buf_2
xd3 d3 lg_d3 vload 0 sg13g2_buf_2
xd2 d2 lg_d2 vload 0 sg13g2_buf_2
xd1 d1 lg_d1 vload 0 sg13g2_buf_2
xd0 d0 lg_d0 vload 0 sg13g2_buf_2
xdone done lg_done vload 0 sg13g2_buf_2

.tran 1n {tstop} 0 {maxstep}

.control
save i(vlogic) i(vdrive) i(vtwin) v(lg_clk) v(lg_done) v(lg_d9) v(lg_d8) v(lg_d7) v(lg_d6) v(lg_d5) v(lg_d4) v(lg_d3) v(lg_d2) v(lg_d1) v(lg_d0)
run
set wr_singlescale
set wr_vecnames
wrdata gates.dat i(vlogic) i(vdrive) i(vtwin) v(lg_clk) v(lg_done) v(lg_d9) v(lg_d8) v(lg_d7) v(lg_d6) v(lg_d5) v(lg_d4) v(lg_d3) v(lg_d2) v(lg_d1) v(lg_d0)
.endc
.end
