* dac_settle: bit 8 and bit 7 trials and releases on the core, comparator as load

.include $ROOT/spice/selsar_core.spice

* timing, edge k rises at tedge0 + k*tcyc
.param tcyc=357.142857n
.param tedge0=20n
.param lsb={0.5/1024}

* Each trial lands 3 LSB from VREF, above it for bit 8 and below it for bit 7, so the
* preamp is in its linear range after both and its gain follows from the two settled outputs.
.param vin_a={0.45 + 0.125 + 3*lsb}
.param vin_b={0.45 + 0.0625 - 3*lsb}

* supplies, reference and bias
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 50
iibias 0 ibias dc 1u

* input through 1 kohm, moved while the switch is open
vin_src vin_src 0 pwl(0 {vin_a} {tedge0 + 4*tcyc} {vin_a} {tedge0 + 4*tcyc + 1n} {vin_b})
rvin vin_src vin 1k

* clock, high first half (comparator reset)
vclk clk 0 pulse(0 {vdd} {tedge0} 0.1n 0.1n {tcyc/2 - 0.1n} {tcyc})

* logic side of the kit cells: sample, refsel (VREF), DAC bits
* edge 0 opens the switch on vin_a
* edge 1 trial bit 8, edge 3 release bit 8
* edge 5 tracks vin_b, edge 7 opens the switch
* edge 8 trial bit 7, edge 10 release bit 7
vsample lg_sample 0 pwl(0 {vdd} {tedge0} {vdd} {tedge0 + 0.1n} 0
+ {tedge0 + 5*tcyc} 0 {tedge0 + 5*tcyc + 0.1n} {vdd}
+ {tedge0 + 7*tcyc} {vdd} {tedge0 + 7*tcyc + 0.1n} 0)
vrefsel lg_refsel 0 {vdd}
vdac8 lg_dac8 0 pwl(0 0 {tedge0 + tcyc} 0 {tedge0 + tcyc + 0.1n} {vdd}
+ {tedge0 + 3*tcyc} {vdd} {tedge0 + 3*tcyc + 0.1n} 0)
vdac7 lg_dac7 0 pwl(0 0 {tedge0 + 8*tcyc} 0 {tedge0 + 8*tcyc + 0.1n} {vdd}
+ {tedge0 + 10*tcyc} {vdd} {tedge0 + 10*tcyc + 0.1n} 0)
vlow low 0 0

* static pins, trim code 16
vtrim4 trim4 0 {vdd}
vstart start 0 0

xcore vin vref ibias clk start trim4 low low low low
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 low low low low low low low
+ vdd 0 selsar_core

* outputs into the logic's inputs
xloadcomp comp_load lg_comp vdd 0 sg13g2_buf_1
xloadclk clk_load lg_clk vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(xcore.top) v(xcore.ref) v(xcore.xcomp.pout) v(xcore.xcomp.nout)
* No node shunt: a 1 Tohm shunt on every node once let the run through at ss, 1.08 V,
* 85 C, and after refsel's change it stopped the run at fs, 1.08 V, -40 C instead, with
* 'timestep too small' at bit 7's decision. Without it every corner and crossing runs
* (doc/failures.rst, "Crossing runs stopped after refsel's change").
tran 0.1n 4.32u 0 1n

let period = 357.142857e-9
let lsb = 0.5/1024
let tolerance = 0.25*lsb

* top-plate settling, events at edges 1, 3, 8 and 10
* Each event has two cycles. The final value is taken 5 ns before the next event,
* and the settling time is the last crossing of the 0.25 LSB band after the edge.
let settle_worst = 0
foreach edge 1 3 8 10
  let start = 20e-9 + $edge*period
  let finish = start + 2*period - 5e-9
  meas tran top_final find v(xcore.top) at=$&finish
  let error_band = abs(v(xcore.top) - top_final)*(time gt start)*(time lt finish)
  let settle_time = 1
  meas tran settle_time when error_band=tolerance cross=last
  let settle_now = (settle_time - start)*1e9
  echo "edge $edge settles in $&settle_now ns"
  if settle_now > settle_worst
    let settle_worst = settle_now
  end
end
echo "settle_ns = $&settle_worst"

* preamp output at the falling edge against its value one cycle later, trials only
let falling_a = 20e-9 + 1.5*period
let settled_a = falling_a + period - 1e-9
let falling_b = 20e-9 + 8.5*period
let settled_b = falling_b + period - 1e-9
let out = v(xcore.xcomp.pout) - v(xcore.xcomp.nout)
let in = v(xcore.top) - v(xcore.ref)
meas tran out_fall_a find out at=$&falling_a
meas tran out_set_a find out at=$&settled_a
meas tran in_set_a find in at=$&settled_a
meas tran out_fall_b find out at=$&falling_b
meas tran out_set_b find out at=$&settled_b
meas tran in_set_b find in at=$&settled_b
let gain = (out_set_a - out_set_b)/(in_set_a - in_set_b)
let error_a = abs(out_fall_a - out_set_a)/abs(gain)/lsb
let error_b = abs(out_fall_b - out_set_b)/abs(gain)/lsb
let error_worst = error_a
if error_b > error_a
  let error_worst = error_b
end
echo "preamp_gain = $&gain"
echo "preamp_error_a_lsb = $&error_a"
echo "preamp_error_b_lsb = $&error_b"
echo "preamp_error_lsb = $&error_worst"
.endc

.end
