* comp_headroom: preamp tail VDS, pair VSD and gain in both modes, pole, offset and reference-input capacitance

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vbp vdd 0 bias
xwirevbp vbp 0 cparasitic c=10f

* held top plate: VIN through 1 kohm onto the array, bottom plates on VREF
vin vin 0 dc 0.45 ac 0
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
vsource vsource 0 dc {vref} ac 0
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

* clock held high: latch in reset, preamp amplifying
vclock clock_in 0 {vdd}
xclockbuf clock clock_in vdd 0 sg13g2_buf_4
xwireclock clock 0 cparasitic c=30f

* zero-volt probe for the comparator's own reference current
vprobe ref ref_comp 0
xcomp top ref_comp clock comp vbp vdd 0 comparator
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

.control
set num_threads=1

* tail headroom, both inputs at 0.45 V
* VIN follows the reference input, which sits below VREF by the ladder current in
* the 50 ohm source, or on the tap in the low mode.
op
let reference = v(ref)
alter vin dc = $&reference
op
let tail_mv = (v(vdd) - v(xcomp.tail)) * 1000
let tail_ua = @n.xcomp.xmt.nsg13_lv_pmos[ids] * 1e6
let out_cm_mv = v(xcomp.pout) * 1000
let out_high = v(xcomp.nout) - v(xcomp.pout)
let pair_vsd_mv = (v(xcomp.tail) - v(xcomp.pout)) * 1000
set tail_mv = $&tail_mv
set tail_ua = $&tail_ua
set out_cm_mv = $&out_cm_mv
set out_high = $&out_high
set pair_vsd_mv = $&pair_vsd_mv

* gain and pole from top to the differential output
alter vin acmag = 1
ac dec 40 1k 1g
let response = (v(xcomp.nout) - v(xcomp.pout)) / v(top)
let magnitude = mag(response)
let gain = magnitude[0]
let corner_level = gain / sqrt(2)
meas ac pole_hz when magnitude = corner_level fall = 1
let pole_mhz = pole_hz / 1e6
set gain = $&gain
set pole_mhz = $&pole_mhz

* reference input capacitance, top and ref moving together
alter vsource acmag = 1
ac lin 1 100k 100k
let cref_ff = imag(i(vprobe)) / (2 * pi * 100e3) * 1e15
let cref_node_ff = -imag(i(vsource)) / (2 * pi * 100e3) * 1e15
set cref_ff = $&cref_ff
set cref_node_ff = $&cref_node_ff

* same with top held, the differential load on ref
alter vin acmag = 0
ac lin 1 100k 100k
let cref_diff_ff = imag(i(vprobe)) / (2 * pi * 100e3) * 1e15
set cref_diff_ff = $&cref_diff_ff

* low mode: tap selected, both inputs near 0.2 V
alter vselect dc = 0
alter vin dc = 0.2
alter vsource acmag = 0
op
let reference = v(ref)
alter vin dc = $&reference
op
let out_low = v(xcomp.nout) - v(xcomp.pout)
let pair_vsd_low_mv = (v(xcomp.tail) - v(xcomp.pout)) * 1000
let tail_low_mv = (v(vdd) - v(xcomp.tail)) * 1000
let out_cm_low_mv = v(xcomp.pout) * 1000
set out_low = $&out_low
set pair_vsd_low_mv = $&pair_vsd_low_mv
set tail_low_mv = $&tail_low_mv
set out_cm_low_mv = $&out_cm_low_mv
alter vin acmag = 1
ac lin 1 1k 1k
let gain_low = mag((v(xcomp.nout) - v(xcomp.pout)) / v(top))
let gain_ratio = gain_low / $gain
let offset_high_uv = -$out_high / $gain * 1e6
let offset_low_uv = -$out_low / gain_low * 1e6

echo "tail_mv = $tail_mv"
echo "tail_low_mv = $tail_low_mv"
echo "tail_current_ua = $tail_ua"
echo "preamp_out_cm_mv = $out_cm_mv"
echo "preamp_out_cm_low_mv = $out_cm_low_mv"
echo "pair_vsd_mv = $pair_vsd_mv"
echo "pair_vsd_low_mv = $pair_vsd_low_mv"
echo "gain = $gain"
echo "gain_low = $&gain_low"
echo "gain_ratio = $&gain_ratio"
echo "pole_mhz = $pole_mhz"
echo "cref_ff = $cref_ff"
echo "cref_diff_ff = $cref_diff_ff"
echo "cref_node_ff = $cref_node_ff"
echo "offset_high_uv = $&offset_high_uv"
echo "offset_low_uv = $&offset_low_uv"
.endc
.end
