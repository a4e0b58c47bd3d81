* comp_noise: comparator input-referred noise in both reference modes, preamp and StrongARM

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vdd 0 bias
xwirevbp vbp 0 cparasitic c=10f

* held top plate: VIN through 1 kohm onto the array, bottom plates on VREF
vin vin 0 dc 0.45 ac 1
rvin vin top 1k
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_array
xswitch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd 0 cdac_switch
vdac dac_in 0 0
xdac8 dac8 dac_in vdd 0 sg13g2_buf_2
xdac7 dac7 dac_in vdd 0 sg13g2_buf_2
xdac6 dac6 dac_in vdd 0 sg13g2_buf_1
xdac5 dac5 dac_in vdd 0 sg13g2_buf_1
xdac4 dac4 dac_in vdd 0 sg13g2_buf_1
xdac3 dac3 dac_in vdd 0 sg13g2_buf_1
xdac2 dac2 dac_in vdd 0 sg13g2_buf_1
xdac1 dac1 dac_in vdd 0 sg13g2_buf_1
xdac0 dac0 dac_in vdd 0 sg13g2_buf_1
xwiretop top 0 cparasitic c=20f

* reference path: VREF pin, trim ladder at code 16, refsel
vsource vsource 0 {vref}
rsource vsource vref 50
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
vselect select_in 0 {vdd}
xselectbuf select select_in vdd 0 sg13g2_buf_1
xrefsel vref tap select ref vdd 0 refsel
xwirevref vref 0 cparasitic c=150f
xwireref ref 0 cparasitic c=5f
xwiretap tap 0 cparasitic c=10f

* clock high: latch in reset, preamp amplifying
vclock clock_in 0 pulse({vdd} 0 1n 50p 50p 20n 40n)
xclockbuf clock clock_in vdd 0 sg13g2_buf_4
xwireclock clock 0 cparasitic c=30f

xcomp top ref clock comp vbp vdd 0 comparator
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

* StrongARM drain holds, open until the latch noise run
vhold hold 0 0
rhold1 xcomp.x1 hold 1e12
rhold2 xcomp.x2 hold 1e12

.control
set num_threads=1
option noinit
set worst = 0
let supply = @vdd[dc]

* The latch noise is an estimate from .noise, because ngspice devices are silent in
* transient. The StrongARM input pair's channel noise is taken at its integration-phase
* bias (clock low, drains held at half the swing they reach when the second stage turns
* on), weighted by the integrator's sinc^2 window over the integration time, and
* referred to TOP through the preamp and pair gain. Above 1/T the window is replaced by
* its average, 1/(2 (pi f T)^2), which keeps the log grid from aliasing it.

foreach mode 1 0
  set name = high
  if $mode = 0
    set name = low
    alter vselect dc = 0
    alter vin dc = 0.2
  end

  * integration time and drain swing
  alter rhold1 resistance = 1e12
  alter rhold2 resistance = 1e12
  * With 20 ps steps at most, the integration time at tt moved by 0.15 ps against 5 ps
  * steps and the run took a third of the time.
  tran 5p 20n 0 20p
  let half = v(vdd)[0] / 2
  meas tran clock_fall when v(clock) = half fall = 1
  let latch_sum = v(xcomp.o1) + v(xcomp.o2)
  let latch_start = 0.1 * v(vdd)[0]
  meas tran second_on when latch_sum = latch_start rise = 1
  let x_mean = (v(xcomp.x1) + v(xcomp.x2)) / 2
  meas tran x_end find x_mean at = second_on
  let integration_s = second_on - clock_fall
  let x_hold = x_end / 2
  set integration_s = $&integration_s
  set x_hold = $&x_hold
  setplot const

  * preamp: load resistance and its parallel drain conductance
  op
  let load_ohm = v(xcomp.pout) / @n.xcomp.xm1.nsg13_lv_pmos[ids]
  let drain_s = @n.xcomp.xm1.nsg13_lv_pmos[gds]
  set load_ohm = $&load_ohm
  set drain_s = $&drain_s

  noise v(xcomp.nout, xcomp.pout) vin dec 50 10 1g 1
  setplot previous

  * the 1 kohm VIN source stands in for the held plate, whose frozen kT/C is counted apart
  let gain = onoise_spectrum[0] / inoise_spectrum[0]
  let own_sq = onoise_spectrum^2 - onoise_rvin^2
  let load_sq = onoise_n.xcomp.xr1.nr1^2 + onoise_n.xcomp.xr2.nr1^2
  let pair_sq = onoise_n.xcomp.xm1.nsg13_lv_pmos^2 + onoise_n.xcomp.xm2.nsg13_lv_pmos^2
  let refsel_sq = onoise_n.xrefsel.xmvn.nsg13_lv_nmos^2 + onoise_n.xrefsel.xmvp.nsg13_lv_pmos^2
  let refsel_sq = refsel_sq + onoise_n.xrefsel.xmtn.nsg13_lv_nmos^2 + onoise_n.xrefsel.xmtp.nsg13_lv_pmos^2

  let last = length(frequency) - 1
  let preamp_uv = sqrt(integ(own_sq)[last]) / gain * 1e6
  let load_uv = sqrt(integ(load_sq)[last]) / gain * 1e6
  let pair_uv = sqrt(integ(pair_sq)[last]) / gain * 1e6
  let refsel_uv = sqrt(integ(refsel_sq)[last]) / gain * 1e6
  let rest_uv = sqrt(integ(own_sq - load_sq - pair_sq - refsel_sq)[last]) / gain * 1e6
  let top_uv = sqrt(integ(onoise_rvin^2)[last]) / gain * 1e6

  * rppd check: one load's density at 200 kHz, above its 1/f corner, against 4kT/R on the same node
  let check_index = 50 * (log10(200e3) - 1)
  let four_kt = (onoise_rvin[0] / gain)^2 / 1000
  let node_ohm = 1 / (1 / $load_ohm + $drain_s)
  let load_expected = sqrt(four_kt / $load_ohm) * node_ohm
  let load_ratio = onoise_n.xcomp.xr1.nr1[check_index] / load_expected
  set gain = $&gain
  set preamp_uv = $&preamp_uv
  set pair_uv = $&pair_uv
  set load_uv = $&load_uv
  set refsel_uv = $&refsel_uv
  set rest_uv = $&rest_uv
  set top_uv = $&top_uv
  set load_ratio = $&load_ratio

  * StrongARM: clock low, drains held through 10 ohm
  alter @vclock[pulse] = [ 0 0 1n 50p 50p 20n 40n ]
  alter vhold dc = $x_hold
  alter rhold1 resistance = 10
  alter rhold2 resistance = 10
  op
  let latch_ua = @n.xcomp.xml1.nsg13_lv_pmos[ids] * 1e6
  set latch_ua = $&latch_ua
  noise v(xcomp.x1, xcomp.x2) vin dec 50 10 1e12 1
  setplot previous
  let latch_gain = onoise_spectrum[0] / inoise_spectrum[0]
  let latch_sq = onoise_n.xcomp.xml1.nsg13_lv_pmos^2 + onoise_n.xcomp.xml2.nsg13_lv_pmos^2
  let phase = pi * frequency * $integration_s
  let window = (sin(phase) / phase)^2 * (phase lt pi) + 0.5 / phase^2 * (phase ge pi)
  let last = length(frequency) - 1
  let latch_uv = sqrt(integ(latch_sq * window)[last]) / latch_gain * 1e6
  let latch_input_uv = latch_uv * $gain
  let total_uv = sqrt($preamp_uv^2 + latch_uv^2)
  alter @vclock[pulse] = [ $&supply 0 1n 50p 50p 20n 40n ]
  alter rhold1 resistance = 1e12
  alter rhold2 resistance = 1e12

  let integration_ps = $integration_s * 1e12
  echo "gain_$name = $gain"
  echo "preamp_uv_$name = $preamp_uv"
  echo "pair_uv_$name = $pair_uv"
  echo "load_uv_$name = $load_uv"
  echo "refsel_uv_$name = $refsel_uv"
  echo "rest_uv_$name = $rest_uv"
  echo "latch_uv_$name = $&latch_uv"
  echo "latch_input_uv_$name = $&latch_input_uv"
  echo "latch_integration_ps_$name = $&integration_ps"
  echo "latch_pair_ua_$name = $latch_ua"
  echo "total_uv_$name = $&total_uv"
  echo "top_source_uv_$name = $top_uv"
  echo "load_noise_ratio_$name = $load_ratio"

  if total_uv > $worst
    set worst = $&total_uv
  end
  setplot const
end

echo "noise_uv = $worst"
echo "note: noise_uv is an estimate from .noise, preamp integrated from 10 Hz to 1 GHz, because ngspice has no periodic noise analysis"
echo "note: the latch term is an estimate from .noise of the StrongARM input pair at its integration-phase bias over the simulated integration time"
.endc
.end
