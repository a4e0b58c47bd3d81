* model_toggle: charge on the held plate and tap shift when the reference moves to the tap

* Refsel moves the preamp's reference from VREF to TAP on the clock's rising edge, as after a
* lower-half MSB. With walk=0, TOP is held at a level by a source, and the charge that the
* source takes in the next cycle is what a floating plate would gain. With walk=1, TOP walks
* the trials of an ideal search from that level onto the tap, starting on the same edge,
* and the tap is read 10 ns before the last decision. The tap's recovery depends on that
* walk: holding TOP 50 ns longer before the first trial moved the tap by 0.2 LSB at tt.
.param hold=0.45 walk=0 period=357.14n toggle={period}
vtop top 0 pwl(0 {hold})
vselect_drive select_drive 0 pwl(0 {vdd} {toggle} {vdd} {toggle+200p} 0)
.csparam toggle={toggle} period={period} walk={walk} stop={toggle+(1+7.5*walk)*period}

* switch open, VIN held at VREF through its source resistance
vdd vdd 0 {vdd}
vin_src vin_src 0 0.45
rvin vin_src vin 1k
vsample_in sample_in 0 0
xsample sample sample_in vdd 0 sg13g2_buf_2
xboot vin top sample vdd 0 bootstrap

* reference path at trim code 16
vref_src vref_src 0 {vref}
rvref vref_src vref 50
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
xselectbuf refsel select_drive vdd 0 sg13g2_buf_1
xrefsel vref tap refsel ref vdd 0 refsel

* comparator clocked as in a conversion
iibias 0 ibias 1u
xbias ibias vbp vdd 0 bias
vclock clock_in 0 pulse({vdd} 0 {period/2} 200p 200p {period/2-200p} {period})
xclklg clk_i clock_in vdd 0 sg13g2_buf_8
xclkbuf clk clk_i vdd 0 sg13g2_buf_4
xcomp top ref clk comp vbp vdd 0 comparator
xcompbuf comp_buffered comp vdd 0 sg13g2_buf_1

* wire estimates of the core
xwtop top 0 cparasitic c=20f
xwvin vin 0 cparasitic c=40f
xwvref vref 0 cparasitic c=150f
xwref ref 0 cparasitic c=5f
xwtap tap 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f
xwclk clk 0 cparasitic c=30f
xwsample sample 0 cparasitic c=10f

.control
set num_threads=1
set numdgt=9
save top tap i(vtop)
* At ff_hot the walk at 0.325 V stopped with 'timestep too small' in the trim tree, whose
* open switches leave nodes nearly floating. A 1 Tohm shunt on every node, as in
* dac_settle, lets it through and draws at most a few pA.
option rshunt=1e12
tran 2n $&stop
let before = toggle - 10n
if walk = 0
  let after = toggle + period - 10n
  meas tran toggle_q integ i(vtop) from=$&before to=$&after
  echo "toggle_charge_c = $&toggle_q"
else
  let last = toggle + 8.5 * period - 10n
  meas tran tap_before find v(tap) at=$&before
  meas tran tap_last find v(tap) at=$&last
  let tap_shift = tap_last - tap_before
  echo "toggle_tap_shift_v = $&tap_shift"
end
.endc
.end
