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

* supplies, trim pins, the macro and its output loads
.include benches/converter_from_zero.inc
.include benches/converter_pins.inc

* clock and start through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tcyc/2 - 1n} {tcyc})
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {edge0 - tcyc/2} 0 {edge0 - tcyc/2 + 1n} {vdd})
rstart start_src start 100

* from zero: no operating point, every node starts at 0 V
.tran 5n {tstop} 0 50n uic

.control
save v(xdut.xcore.top) v(xdut.xcore.tap)
run
.endc

.include benches/converter_waves.inc
.end
