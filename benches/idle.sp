selsar idle: whole converter, first conversions after a 10 ms idle
* Supplies rise from zero with START low and the tap wakes. A first burst runs
* two conversions and is stopped by START falling in cycle 1 of a third, with
* the sampling switch on. The clock gives two more rising edges with START low
* (the pins ask for one), then stops for 10 ms while VIN moves far from the
* value left on the top plate. A controller that ignored START low would be in
* cycle 3, with the switch on, when the clock stops.
* The clock restarts two cycles before START, and the second burst's two
* conversions are judged. With the switch open through the idle, the boost
* capacitor is recharged and the first sample tracks the new input.

.include spice/selsar_cosim.spice
.include spice/selsar_core.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* timing
.param tcyc=357.142857n
.param twake=38u
.param tidle=10m
.param lsb={0.5/1024}
* Trim code of the nominal die at typical, as in the convert deck
.param trim=16

* first burst: cycle 1 of the first conversion at edge0
.param tclk0={twake - 2*tcyc}
.param edge0={twake + tcyc}
* START falls in cycle 1 of the third conversion; the reset edge is edge0 + 29 cycles
.param tfall={edge0 + 28.5*tcyc}
* second burst
.param tclk2={tfall + tidle}
.param edge2={tclk2 + 3*tcyc}
.param tstop={edge2 + 29*tcyc}

* Inputs. The aborted conversion's tracking leaves the top plate near 0.215 V; the idle
* moves VIN near the top of the range.
.param vin0={0.2 + 700.5*lsb}
.param vin1={0.2 + 120.5*lsb}
.param vin2={0.2 + 30.5*lsb}
.param vin3={0.2 + 1000.5*lsb}
.param vin4={0.2 + 400.5*lsb}

* The input moves 20 ns after the switch opens; vin3 arrives 1 ms into the idle.
.param tmove0={edge0 + 3*tcyc + 20n}
.param tmove1={edge0 + 17*tcyc + 20n}
.param tmove2={tfall + 1m}
.param tmove3={edge2 + 3*tcyc + 20n}
vin_src vin_src 0 pwl(0 {vin0}
+ {tmove0} {vin0} {tmove0 + 10n} {vin1}
+ {tmove1} {vin1} {tmove1 + 10n} {vin2}
+ {tmove2} {vin2} {tmove2 + 10n} {vin3}
+ {tmove3} {vin3} {tmove3 + 10n} {vin4})
rvin vin_src vin 1k

* supplies, trim pins and the converter
.include benches/converter_from_zero.inc
.include benches/converter_codes.inc

* The clock is two pulse trains in series: 34 edges for the first burst (the
* last two with START low), 32 for the second. Nothing toggles in the idle.
vclk1 clk_a 0 pulse(0 {vdd} {tclk0} 1n 1n {tcyc/2 - 1n} {tcyc} 34)
vclk2 clk_src clk_a pulse(0 {vdd} {tclk2} 1n 1n {tcyc/2 - 1n} {tcyc} 32)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {edge0 - tcyc/2} 0 {edge0 - tcyc/2 + 1n} {vdd}
+ {tfall} {vdd} {tfall + 1n} 0
+ {edge2 - tcyc/2} 0 {edge2 - tcyc/2 + 1n} {vdd})
rstart start_src start 100

* From zero. While the clock runs, its corners every half cycle bound the step;
* a 1 us limit lets the 10 ms idle pass in about 10,000 steps (the convert
* deck's 50 ns limit would take 200,000).
.tran 5n {tstop} 0 1u uic

.control
save v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.xcore.sample) v(xdut.xcore.top)
run
* the simulator's own time points: a 5 ns grid over 10 ms would be 2 million rows
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(vin_src) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xcore.sample)
.endc
.end
