track: held values of a -1 dBFS sine near 95 kHz, sampling harmonics and Ron

* The sine is 95 kHz and a new sample is taken every 3/16 of its period, so 16 samples land on
* 16 distinct phases. Each sample tracks for three clock cycles and holds for the rest.
.param period=357.14n edge=200p
.param fin=95k amplitude=0.2228
.param spacing={3/(16*fin)} first={1.2u}

* supplies and sources
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 50
Vin vin_source 0 sin(0.45 {amplitude} {fin})
Rin vin_source vin 1k

* sampling clock through a kit cell
Vsample sample_pwl 0 pulse(0 {vdd} {first-3*period-edge} {edge} {edge} {3*period} {spacing})
Xsample sample sample_pwl vdd vss sg13g2_buf_2
Vdaclow dac_low_pwl 0 0
Xdaclow dac_low dac_low_pwl vdd vss sg13g2_buf_1

* switch, array and bottom plates at VREF
Xdut vin top sample vdd vss bootstrap
Xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac_array
Xswitch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low
+ vref vdd vss cdac_switch

* Ron probe: a second switch carrying about 10 uA into 50 kohm, VIN stepped from 0.2 V to 0.7 V
* in 50 mV steps while it holds, read at the end of each track phase.
Vprobe probe_source 0 pwl(0 0.2
+ {first+0*spacing+400n} 0.2 {first+0*spacing+410n} 0.25 {first+1*spacing+400n} 0.25 {first+1*spacing+410n} 0.3
+ {first+2*spacing+400n} 0.3 {first+2*spacing+410n} 0.35 {first+3*spacing+400n} 0.35 {first+3*spacing+410n} 0.4
+ {first+4*spacing+400n} 0.4 {first+4*spacing+410n} 0.45 {first+5*spacing+400n} 0.45 {first+5*spacing+410n} 0.5
+ {first+6*spacing+400n} 0.5 {first+6*spacing+410n} 0.55 {first+7*spacing+400n} 0.55 {first+7*spacing+410n} 0.6
+ {first+8*spacing+400n} 0.6 {first+8*spacing+410n} 0.65 {first+9*spacing+400n} 0.65 {first+9*spacing+410n} 0.7)
Rprobe probe_source probe_in 1k
Xprobesample probe_sample sample_pwl vdd vss sg13g2_buf_2
Xprobe probe_in probe_top probe_sample vdd vss bootstrap
Rprobeload probe_top vss 50k
Cprobeload probe_top vss 1p

* The held top plate has no DC path, so the operating point pins it.
.ic v(top)=0.45

.control
set num_threads=1
save sample top vin_source vdd probe_in probe_top
tran 1n 32.9u

let half = v(vdd)[0] / 2
let count = 16
let error = vector(count)
let k = 0
while k < count
  let edge_number = k + 1
  meas tran sampled when v(sample)=$&half fall=$&edge_number
  let t_held = sampled + 300n
  meas tran source find v(vin_source) at=$&sampled
  meas tran held find v(top) at=$&t_held
  let error[k] = held - source
  let k = k + 1
end

* least squares on 16 evenly spread phases reduces to a DFT
let fin = 95e3
let sum1c = 0
let sum1s = 0
let sum2c = 0
let sum2s = 0
let sum3c = 0
let sum3s = 0
let k = 0
while k < count
  let edge_number = k + 1
  meas tran sampled when v(sample)=$&half fall=$&edge_number
  let theta = 2 * pi * fin * sampled
  let sum1c = sum1c + error[k] * cos(theta)
  let sum1s = sum1s + error[k] * sin(theta)
  let sum2c = sum2c + error[k] * cos(2 * theta)
  let sum2s = sum2s + error[k] * sin(2 * theta)
  let sum3c = sum3c + error[k] * cos(3 * theta)
  let sum3s = sum3s + error[k] * sin(3 * theta)
  let k = k + 1
end
let hd1 = 2 / count * sqrt(sum1c^2 + sum1s^2) / sqrt(2) * 1e6
let hd2 = 2 / count * sqrt(sum2c^2 + sum2s^2) / sqrt(2) * 1e6
let hd3 = 2 / count * sqrt(sum3c^2 + sum3s^2) / sqrt(2) * 1e6
echo "lag_uv = $&hd1"
echo "hd2_uv = $&hd2"
echo "hd3_uv = $&hd3"

* Ron at each probe level, just before the switch opens
let levels = 11
let ron = vector(levels)
let k = 0
while k < levels
  let edge_number = k + 1
  meas tran sampled when v(sample)=$&half fall=$&edge_number
  let t_read = sampled - 5n
  meas tran vin_side find v(probe_in) at=$&t_read
  meas tran top_side find v(probe_top) at=$&t_read
  let ron[k] = (vin_side - top_side) * 50e3 / top_side
  let k = k + 1
end
print ron
let ron_max = vecmax(ron)
let ron_delta = vecmax(ron) - vecmin(ron)
echo "ron_max_ohm = $&ron_max"
echo "ron_delta_ohm = $&ron_delta"
.endc
.end
