selsar convert: whole converter from power-up at one corner
* Supplies rise from zero with START low, the tap wakes up, then nine
* conversions run back to back. The input changes just after each sampling
* instant, so every conversion also tracks a step from the previous input.
* The clock starts two cycles before START, as the hub enables it, so the tap
* wakes with the clock stopped.

.include spice/selsar_cosim.spice
.include spice/selsar_core.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* timing
.param tcyc=357.142857n
.param twake=38u
.param tclk0={twake - 2*tcyc}
.param edge0={twake + tcyc}
.param lsb={0.5/1024}
* Trim code of the nominal die at typical
.param trim=16

* Inputs, one a conversion, as the middle of an ideal code or just outside the range
.param vin0={0.2 + 266.5*lsb}
.param vin1={0.2 + 511.5*lsb}
.param vin2={0.2 + 512.5*lsb}
.param vin3={0.2 + 778.5*lsb}
.param vin4={0.2 + 1022.5*lsb}
.param vin5={0.7 + lsb}
.param vin6={0.2 + 1.5*lsb}
.param vin7={0.2 - lsb}
.param vin8={0.2 + 700.5*lsb}
.param tstop={edge0 + 9*14*tcyc + 2*tcyc}

* The input moves 20 ns after the switch opens in the previous conversion.
.param tmove={edge0 + 3*tcyc + 20n}
vin_src vin_src 0 pwl(0 {vin0}
+ {tmove + 0*14*tcyc} {vin0} {tmove + 0*14*tcyc + 10n} {vin1}
+ {tmove + 1*14*tcyc} {vin1} {tmove + 1*14*tcyc + 10n} {vin2}
+ {tmove + 2*14*tcyc} {vin2} {tmove + 2*14*tcyc + 10n} {vin3}
+ {tmove + 3*14*tcyc} {vin3} {tmove + 3*14*tcyc + 10n} {vin4}
+ {tmove + 4*14*tcyc} {vin4} {tmove + 4*14*tcyc + 10n} {vin5}
+ {tmove + 5*14*tcyc} {vin5} {tmove + 5*14*tcyc + 10n} {vin6}
+ {tmove + 6*14*tcyc} {vin6} {tmove + 6*14*tcyc + 10n} {vin7}
+ {tmove + 7*14*tcyc} {vin7} {tmove + 7*14*tcyc + 10n} {vin8})
rvin vin_src vin 1k

* supplies from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 pwl(0 0 1u {vref})
rvref vref_src vref 50
iibias 0 ibias pwl(0 0 1u 1u)

* clock and start through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tcyc/2 - 1n} {tcyc})
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {edge0 - tcyc/2} 0 {edge0 - tcyc/2 + 1n} {vdd})
rstart start_src start 100

* static trim pins, rising with the supply
vtrim4 trim4 0 pwl(0 0 1u {vdd*(floor(trim/16) - 2*floor(trim/32))})
vtrim3 trim3 0 pwl(0 0 1u {vdd*(floor(trim/8) - 2*floor(trim/16))})
vtrim2 trim2 0 pwl(0 0 1u {vdd*(floor(trim/4) - 2*floor(trim/8))})
vtrim1 trim1 0 pwl(0 0 1u {vdd*(floor(trim/2) - 2*floor(trim/4))})
vtrim0 trim0 0 pwl(0 0 1u {vdd*(trim - 2*floor(trim/2))})

xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar

* a kit-cell load on every digital output
xl9 l9 d9 vdd 0 sg13g2_buf_1
xl8 l8 d8 vdd 0 sg13g2_buf_1
xl7 l7 d7 vdd 0 sg13g2_buf_1
xl6 l6 d6 vdd 0 sg13g2_buf_1
xl5 l5 d5 vdd 0 sg13g2_buf_1
xl4 l4 d4 vdd 0 sg13g2_buf_1
xl3 l3 d3 vdd 0 sg13g2_buf_1
xl2 l2 d2 vdd 0 sg13g2_buf_1
xl1 l1 d1 vdd 0 sg13g2_buf_1
xl0 l0 d0 vdd 0 sg13g2_buf_1
xldone ldone done vdd 0 sg13g2_buf_1

* from zero: no operating point, every node starts at 0 V
.tran 5n {tstop} 0 50n uic

.control
save v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.xcore.sample) v(xdut.xcore.top) v(xdut.xcore.tap)
run
linearize v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.sample)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.sample)
.endc
.end
