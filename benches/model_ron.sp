* model_ron: bootstrap on resistance at eleven VIN levels from 0.2 V to 0.7 V

* The switch tracks for three cycles in every four. VIN moves to the next level while it is
* open, and Ron is read 5 ns before each opening with about 10 uA through the 50 kohm load.
.param period=357.14n edge=200p spacing={4*period}

vdd vdd 0 {vdd}
vss vss 0 0
vsample sample_pwl 0 pulse(0 {vdd} {period} {edge} {edge} {3*period} {spacing})
xsample sample sample_pwl vdd vss sg13g2_buf_2
vprobe probe_source 0 pwl(0 0.2
+ {1*spacing+0.5*period} 0.2 {1*spacing+0.5*period+10n} 0.25
+ {2*spacing+0.5*period} 0.25 {2*spacing+0.5*period+10n} 0.3
+ {3*spacing+0.5*period} 0.3 {3*spacing+0.5*period+10n} 0.35
+ {4*spacing+0.5*period} 0.35 {4*spacing+0.5*period+10n} 0.4
+ {5*spacing+0.5*period} 0.4 {5*spacing+0.5*period+10n} 0.45
+ {6*spacing+0.5*period} 0.45 {6*spacing+0.5*period+10n} 0.5
+ {7*spacing+0.5*period} 0.5 {7*spacing+0.5*period+10n} 0.55
+ {8*spacing+0.5*period} 0.55 {8*spacing+0.5*period+10n} 0.6
+ {9*spacing+0.5*period} 0.6 {9*spacing+0.5*period+10n} 0.65
+ {10*spacing+0.5*period} 0.65 {10*spacing+0.5*period+10n} 0.7)
rprobe probe_source probe_in 1k
xprobe probe_in probe_top sample vdd vss bootstrap
rload probe_top vss 50k
cload probe_top vss 1p
.csparam tstop={11*spacing+period}

.control
set num_threads=1
set numdgt=9
save sample probe_in probe_top
tran 1n $&tstop
let half = v(sample)[0] + 0.5 * (vecmax(v(sample)) - v(sample)[0])
let k = 0
while k < 11
  let edge_number = k + 1
  meas tran opened when v(sample)=$&half fall=$&edge_number
  let t_read = opened - 5n
  meas tran vin_side find v(probe_in) at=$&t_read
  meas tran top_side find v(probe_top) at=$&t_read
  let ron = (vin_side - top_side) * 50e3 / top_side
  let level = vin_side
  echo "ron_level_$&k = $&level"
  echo "ron_ohm_$&k = $&ron"
  let k = k + 1
end
.endc
.end
