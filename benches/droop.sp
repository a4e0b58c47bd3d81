droop: held top plate through the off switch in the two worst hold states

* Case 1 tracks 0.2 V, opens, grounds bit 8 (TOP near 75 mV) and then moves VIN to 0.7 V.
* Case 2 tracks 0.7 V, opens and moves VIN to 0.2 V. Each drift is read over 11 cycles.
.param period=357.14n edge=200p ramp=100n
.param t1={100n} ta={t1+3*period} ref1={ta+1.5*period} end1={ref1+11*period}
.param t2={end1+20n} tb={t2+3*period} ref2={tb+0.5*period} end2={ref2+11*period}

* supplies and sources
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 50
Vin vin_source 0 pwl(0 0.2 {ta+period+20n} 0.2 {ta+period+20n+ramp} 0.7 {tb+20n} 0.7 {tb+20n+ramp} 0.2)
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

* off-leakage probes: two more switches held open, TOP pinned by a source
Xhold hold dac_low_pwl vdd vss sg13g2_buf_1
Vleakin1 leak_in1 0 0.7
Vleaktop1 leak_top1 0 0.075
Xleak1 leak_in1 leak_top1 hold vdd vss bootstrap
Vleakin2 leak_in2 0 0.2
Vleaktop2 leak_top2 0 0.7
Xleak2 leak_in2 leak_top2 hold vdd vss bootstrap

* The held top plate has no DC path, so the operating point pins it.
.ic v(top)=0.2
.csparam ref1={ref1} end1={end1} ref2={ref2} end2={end2} tstop={end2+10n}

.control
set num_threads=1
save top i(vleaktop1) i(vleaktop2)
* Each kit cap_cmim has a 55 mohm series resistor, and with 914 of them on the floating top plate
* the linear solve leaves a false drift of up to about 0.15 LSB that moves with the time step and
* the solver. Hand runs at tt with ideal unit capacitors read under 0.002 LSB in both cases.
tran 0.2n $&tstop

meas tran start1 find v(top) at=$&ref1
meas tran stop1 find v(top) at=$&end1
meas tran start2 find v(top) at=$&ref2
meas tran stop2 find v(top) at=$&end2
let lsb = 0.5 / 1024
let drift1 = abs(stop1 - start1) / lsb
let drift2 = abs(stop2 - start2) / lsb
let droop = (drift1 + drift2 + abs(drift1 - drift2)) / 2
echo "droop_case1_lsb = $&drift1"
echo "droop_case2_lsb = $&drift2"
echo "droop_lsb = $&droop"

let leak1 = abs(i(vleaktop1)[length(time) - 1]) * 1e9
let leak2 = abs(i(vleaktop2)[length(time) - 1]) * 1e9
let leak = (leak1 + leak2 + abs(leak1 - leak2)) / 2
echo "off_leak_case1_na = $&leak1"
echo "off_leak_case2_na = $&leak2"
echo "off_leak_na = $&leak"
.endc
.end
