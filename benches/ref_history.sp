* ref_history: bit 8's lower-half decision after a history of conversions, against the reference held on the tap

* REFSEL toggles as the controller drives it over eight lower-half conversions back to
* back from an idle, then one more after an idle of 17 cycles (6 us). Bit 8's decision is
* judged against the preamp's own settled response, whose gain and offset come from bit 1
* and bit 0 of the same conversion, two and one LSB above the tap after eight cycles there.
* The tap's largest shift from its idle level at the decisions is printed as well.

.include $ROOT/spice/selsar_core.spice
.include $ROOT/benches/ref_history_drive.inc

.param tcyc=357.142857n
.param tedge0=20n
.param lsb={0.5/1024}
.param trim=16

* supplies, reference and bias
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 50
iibias 0 ibias dc 1u

* bit 8's trial lands within an LSB of the tap, so the preamp is linear at its decision
vin_src vin_src 0 {0.325 - 0.5*lsb}
rvin vin_src vin 1k

* clock, high first half (comparator reset)
vclk clk 0 pulse(0 {vdd} {tedge0} 0.1n 0.1n {tcyc/2 - 0.1n} {tcyc})

* static pins, trim code 16
vtrim4 trim4 0 {vdd}
vlow low 0 0

xcore vin vref ibias clk low trim4 low low low low
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ vdd 0 selsar_core

* outputs into the logic's inputs
xloadcomp comp_load lg_comp vdd 0 sg13g2_buf_1
xloadclk clk_load lg_clk vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(xcore.top) v(xcore.tap) v(xcore.xcomp.pout) v(xcore.xcomp.nout)
let stop = 20e-9 + $&stop_edge*357.142857e-9
* A 1 Tohm shunt on every node. With it the run stops at fs, 1.08 V, 85 C; without it,
* it stops at tt with the drawn array of the array_bit8_short_pair fault, which leaves the
* fault uncaught (doc/failures.rst, "Crossing runs stopped after refsel's change").
option rshunt=1e12
tran 1n $&stop 0 5n

let period = 357.142857e-9
let lsb = 0.5/1024
let out = v(xcore.xcomp.pout) - v(xcore.xcomp.nout)
let in = v(xcore.top) - v(xcore.tap)
let tap_dc = v(xcore.tap)[0]

* bit k decides at the falling edge of cycle 13 - k
let worst = 0
let shift_worst = 0
let number = 0
while number lt $&conversions
  let first = 1 + 14*number + (number ge $&back_to_back)*(number - $&back_to_back + 1)*$&idle_cycles
  let bit8 = 20e-9 + (first + 4.5)*period
  let bit1 = 20e-9 + (first + 11.5)*period
  let bit0 = 20e-9 + (first + 12.5)*period
  meas tran out8 find out at=$&bit8
  meas tran in8 find in at=$&bit8
  meas tran out1 find out at=$&bit1
  meas tran in1 find in at=$&bit1
  meas tran out0 find out at=$&bit0
  meas tran in0 find in at=$&bit0
  let gain = (out0 - out1)/(in0 - in1)
  let offset = in0 - out0/gain
  let error = (out8/gain - (in8 - offset))/lsb
  let input = in8/lsb
  echo "conversion $&number: gain $&gain, bit 8 input $&input LSB, error $&error LSB"
  echo "bit8_error_lsb_$&number = $&error"
  if abs(error) gt worst
    let worst = abs(error)
  end

  let cycle = 5
  while cycle le 13
    let instant = 20e-9 + (first + cycle - 0.5)*period
    meas tran tap_now find v(xcore.tap) at=$&instant
    if abs(tap_now - tap_dc) gt shift_worst
      let shift_worst = abs(tap_now - tap_dc)
    end
    let cycle = cycle + 1
  end
  let number = number + 1
end
let shift_lsb = shift_worst/lsb
echo "history_conversions = $&conversions"
echo "history_error_lsb = $&worst"
echo "tap_shift_lsb = $&shift_lsb"
.endc

.end
