selsar tap_kick: trim tap shift over back-to-back lower-half conversions
* The run starts from the operating point with START low, so the tap sits at its
* DC value for trim code 16. START rises for the third clock edge and four
* conversions of the same lower-half input follow.

.include $ROOT/spice/selsar_cosim.spice
.include $ROOT/spice/selsar_core.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* timing, conversion n enters cycle k on the rising edge at (2 + 14n + k - 1) tcyc
.param tcyc=357.142857n
.param edge0={2*tcyc}
.param trim=16

* inputs
vin_src vin_src 0 0.33
rvin vin_src vin 1k
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 50
iibias 0 ibias 1u

* clock and start through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tcyc} 1n 1n {tcyc/2 - 1n} {tcyc})
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {edge0 - tcyc/2} 0 {edge0 - tcyc/2 + 1n} {vdd})
rstart start_src start 100

* static trim pins
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}

* the converter without its pin drivers, since the figure is the tap's
xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar_converter

.control
set num_threads=1
save v(vdd) v(xdut.xcore.tap) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let period = 357.142857e-9
let stop = (2 + 4*14)*period
tran 5n $&stop 0 50n

let lsb = 0.5/1024
let half = v(vdd)[0]/2
let tap_dc = v(xdut.xcore.tap)[0]
echo "tap_dc_v = $&tap_dc"

* The logic's outputs are low at the operating point, so REFSEL rises at the first
* clock edge and the tap already moves before the first conversion. This part of
* the shift is printed on its own, signed.
let instant = 2*period
meas tran tap_start find v(xdut.xcore.tap) at=$&instant
let start_lsb = (tap_start - tap_dc)/lsb
echo "tap_start_lsb = $&start_lsb"

* decisions at the falling edges of cycles 5 to 13
let worst = 0
let lower_half = 0
foreach conversion 0 1 2 3
  let conversion_worst = 0
  foreach cycle 5 6 7 8 9 10 11 12 13
    let instant = (2 + 14*$conversion + $cycle - 0.5)*period
    meas tran tap_now find v(xdut.xcore.tap) at=$&instant
    let shift = abs(tap_now - tap_dc)
    if shift gt conversion_worst
      let conversion_worst = shift
    end
  end
  let conversion_lsb = conversion_worst/lsb
  echo "tap_shift_lsb_$conversion = $&conversion_lsb"
  if conversion_worst gt worst
    let worst = conversion_worst
  end

  * output code, held from this conversion's DONE
  let instant = (2 + 14*$conversion + 14 - 0.5)*period
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(d$bit) at=$&instant
    let code = code + (level gt half)*2^$bit
  end
  echo "code_$conversion = $&code"
  if code lt 512
    let lower_half = lower_half + 1
  end
end

let worst_lsb = worst/lsb
echo "lower_half_conversions = $&lower_half"
echo "tap_shift_lsb = $&worst_lsb"
.endc
.end
