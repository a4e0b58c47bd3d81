* Waveforms that convert_post decodes, on a 5 ns grid, into convert.dat.
.save v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.xcore.sample)

.control
linearize v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.sample)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.sample)
.endc
