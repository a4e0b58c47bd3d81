* comp_noise: preamp input-referred noise in both reference modes, with the latch estimate

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vdd 0 bias
xwirevbp vbp 0 cparasitic c=10f

* held top plate: VIN through 1 kohm onto the array capacitance
vin vin 0 dc 0.45 ac 1
rvin vin top 1k
xarray top 0 cap_cmim w=112.5u l=112.5u
xwiretop top 0 cparasitic c=120f

* reference path: VREF pin, tap model and refsel
vsource vsource 0 {vref}
rsource vsource vref 50
vtap tap_source 0 0.2
xtapres tap_source tap 0 rppd w=1u l=88u b=5
xtapcap tap 0 cap_cmim w=155u l=155u
vselect select_in 0 {vdd}
xselectbuf select select_in vdd 0 sg13g2_buf_1
xrefsel vref tap select ref vdd 0 refsel
xwireref ref 0 cparasitic c=5f
xwiretap tap 0 cparasitic c=10f

* clock held high: latch in reset, preamp amplifying
vclock clock_in 0 {vdd}
xclockbuf clock clock_in vdd 0 sg13g2_buf_4
xwireclock clock 0 cparasitic c=30f

xcomp top ref clock comp vbp vdd 0 comparator
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

.control
set num_threads=1

* StrongARM input noise, a design estimate: ngspice has no periodic noise analysis
let latch_input_uv = 300
set worst = 0

foreach mode 1 0
  set name = high
  if $mode = 0
    set name = low
    alter vselect dc = 0
    alter vin dc = 0.2
  end

  * load resistance and its parallel drain conductance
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
  let source_sq = onoise_rsource^2 + onoise_n.xtapres.nr1^2

  let last = length(frequency) - 1
  let preamp_uv = sqrt(integ(own_sq)[last]) / gain * 1e6
  let load_uv = sqrt(integ(load_sq)[last]) / gain * 1e6
  let pair_uv = sqrt(integ(pair_sq)[last]) / gain * 1e6
  let refsel_uv = sqrt(integ(refsel_sq)[last]) / gain * 1e6
  let source_uv = sqrt(integ(source_sq)[last]) / gain * 1e6
  let top_uv = sqrt(integ(onoise_rvin^2)[last]) / gain * 1e6
  let latch_uv = latch_input_uv / gain
  let total_uv = sqrt(preamp_uv^2 + latch_uv^2)

  * rppd check: one load's density at 200 kHz, above its 1/f corner, against 4kT/R on the same node
  let check_index = 50 * (log10(200e3) - 1)
  let four_kt = (onoise_rvin[0] / gain)^2 / 1000
  let node_ohm = 1 / (1 / $load_ohm + $drain_s)
  let load_expected = sqrt(four_kt / $load_ohm) * node_ohm
  let load_ratio = onoise_n.xcomp.xr1.nr1[check_index] / load_expected

  echo "gain_$name = $&gain"
  echo "preamp_uv_$name = $&preamp_uv"
  echo "pair_uv_$name = $&pair_uv"
  echo "load_uv_$name = $&load_uv"
  echo "refsel_uv_$name = $&refsel_uv"
  echo "source_uv_$name = $&source_uv"
  echo "latch_uv_$name = $&latch_uv"
  echo "total_uv_$name = $&total_uv"
  echo "top_source_uv_$name = $&top_uv"
  echo "load_noise_ratio_$name = $&load_ratio"

  if total_uv > $worst
    set worst = $&total_uv
  end
end

echo "noise_uv = $worst"
echo "note: noise_uv is an estimate from .noise, integrated from 10 Hz to 1 GHz, because ngspice has no periodic noise analysis"
echo "note: the latch term is a 0.3 mV rms design estimate divided by the preamp gain"
.endc
.end
