droop: held top plate droop through the off switch in the two worst hold states

* Case 1 tracks 0.2 V, opens, grounds bit 8 (TOP near 75 mV) and then moves VIN to 0.7 V.
* Case 2 tracks 0.7 V, opens and moves VIN to 0.2 V.
.param period=357.14n edge=200p ramp=100n settle=40n
.param t1={100n} ta={t1+3*period} move1={ta+period+20n} end1={ta+12*period}
.param t2={end1+200n} tb={t2+3*period} move2={tb+20n} end2={tb+12*period}
.param hold={11*period}

* supplies and sources
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 50
Vin vin_source 0 pwl(0 0.2 {move1} 0.2 {move1+ramp} 0.7 {move2} 0.7 {move2+ramp} 0.2)
Rin vin_source vin 1k

* controls through kit cells
Vsample sample_pwl 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {ta} {vdd} {ta+edge} 0 {t2} 0 {t2+edge} {vdd} {tb} {vdd} {tb+edge} 0)
Xsample sample sample_pwl vdd vss sg13g2_buf_2
Vdac8 dac8_pwl 0 pwl(0 0 {ta+period} 0 {ta+period+edge} {vdd} {end1} {vdd} {end1+edge} 0)
Xdac8 dac8 dac8_pwl vdd vss sg13g2_buf_1
Vdaclow dac_low_pwl 0 0
Xdaclow dac_low dac_low_pwl vdd vss sg13g2_buf_1

* switch, array and bottom-plate switches
Xdut vin top sample vdd vss bootstrap
Xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac_array
Xswitch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac8 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low
+ vref vdd vss cdac_switch

* hold-state probes: two more switches held open with TOP pinned by a source
* Their VIN makes the same move as the case they stand for, so the pinned source carries the
* coupled charge during the move and the off current after it.
Xhold hold dac_low_pwl vdd vss sg13g2_buf_1
Vprobein1 probe_source1 0 pwl(0 0.2 {move1} 0.2 {move1+ramp} 0.7)
Rprobein1 probe_source1 probe_in1 1k
Vprobetop1 probe_top1 0 0.075
Xprobe1 probe_in1 probe_top1 hold vdd vss bootstrap
Vprobein2 probe_source2 0 pwl(0 0.7 {move2} 0.7 {move2+ramp} 0.2)
Rprobein2 probe_source2 probe_in2 1k
Vprobetop2 probe_top2 0 0.7
Xprobe2 probe_in2 probe_top2 hold vdd vss bootstrap

* The held top plate has no DC path, so the operating point pins it.
.ic v(top)=0.2
.csparam ta={ta} tb={tb} t2={t2} off1={ta+settle} off2={tb+settle} hold={hold} tstop={end2+10n}
.csparam move1={move1} move2={move2} moved1={move1+ramp+settle} moved2={move2+ramp+settle}
.csparam end2={end2} last_cycle={end2-period}

.control
set num_threads=1
save top vin vin_source i(vprobetop1) i(vprobetop2)
tran 1n $&tstop
let lsb = 0.5 / 1024

* array capacitance from the charge that tracks case 2 in
let charge_current = (v(vin_source) - v(vin)) / 1k
meas tran charge_in integ charge_current from=$&t2 to=$&tb
meas tran top_empty find v(top) at=$&t2
meas tran top_full find v(top) at=$&tb
let capacitance = charge_in / (top_full - top_empty)
let capacitance_pf = capacitance * 1e12
echo "array_pf = $&capacitance_pf"

* charge coupled by VIN's move
let probe_current1 = i(vprobetop1)
let probe_current2 = i(vprobetop2)
meas tran coupled1 integ probe_current1 from=$&move1 to=$&moved1
meas tran coupled2 integ probe_current2 from=$&move2 to=$&moved2
let move_step1 = abs(coupled1) / capacitance / lsb
let move_step2 = abs(coupled2) / capacitance / lsb
echo "move_step_case1_lsb = $&move_step1"
echo "move_step_case2_lsb = $&move_step2"

* off current over the hold, read in the last cycle
meas tran leak1 avg probe_current1 from=$&last_cycle to=$&end2
meas tran leak2 avg probe_current2 from=$&last_cycle to=$&end2
let leak_na1 = abs(leak1) * 1e9
let leak_na2 = abs(leak2) * 1e9
let leak_step1 = abs(leak1) * hold / capacitance / lsb
let leak_step2 = abs(leak2) * hold / capacitance / lsb
echo "off_leak_case1_na = $&leak_na1"
echo "off_leak_case2_na = $&leak_na2"
echo "leak_step_case1_lsb = $&leak_step1"
echo "leak_step_case2_lsb = $&leak_step2"

* We sum the probes' charge over the measured capacitance and never read v(top)'s own
* drift. The 914 MIM series resistors leave a drift on the floating node that moves with the
* solver and time step (about 0.15 LSB over a hold at tt), far above the real 0.001 LSB.
let droop1 = move_step1 + leak_step1
let droop2 = move_step2 + leak_step2
let droop = (droop1 + droop2 + abs(droop1 - droop2)) / 2
echo "droop_case1_lsb = $&droop1"
echo "droop_case2_lsb = $&droop2"
echo "droop_lsb = $&droop"

* pedestal at the switch's turn-off, not judged
* The channel charge and the well's move to VSS land on TOP within a nanosecond of the
* edge. That is part of the sampled value, the same in every conversion at that VIN, so it
* shows in the transfer (convert, dc8) and is kept out of the droop.
meas tran before_off1 find v(top) at=$&ta
meas tran after_off1 find v(top) at=$&off1
meas tran before_off2 find v(top) at=$&tb
meas tran after_off2 find v(top) at=$&off2
let pedestal1 = (after_off1 - before_off1) / lsb
let pedestal2 = (after_off2 - before_off2) / lsb
echo "pedestal_case1_lsb = $&pedestal1"
echo "pedestal_case2_lsb = $&pedestal2"
.endc
.end
