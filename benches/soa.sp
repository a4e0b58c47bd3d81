soa: largest terminal-pair voltage of the bootstrap's devices

.param period=357.14n edge=200p
.param t1={100n} t2={t1+3*period} t3={t2+4*period} t4={t3+3*period} t5={t4+4*period} t6={t5+3*period}

* supplies and sources
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 50
Vin vin_source 0 pwl(0 0.75 {t2+2*period} 0.75 {t2+2*period+20n} 0.2 {t4+period+100n} 0.2 {t4+period+120n} 0.75)
Rin vin_source vin 1k

* controls through kit cells
Vsample sample_pwl 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd}
+ {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
Xsample sample sample_pwl vdd vss sg13g2_buf_2
Vdac8 dac8_pwl 0 pwl(0 0 {t2+period} 0 {t2+period+edge} {vdd} {t3-period} {vdd} {t3-period+edge} 0
+ {t4+period} 0 {t4+period+edge} {vdd} {t5-period} {vdd} {t5-period+edge} 0)
Xdac8 dac8 dac8_pwl vdd vss sg13g2_buf_1
Vdaclow dac_low_pwl 0 0
Xdaclow dac_low dac_low_pwl vdd vss sg13g2_buf_1

* device under test and the array it loads
Xdut vin top sample vdd vss bootstrap
Xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac_array
Xswitch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac8 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low
+ vref vdd vss cdac_switch

* The held top plate has no DC path, so the operating point pins it.
.ic v(top)=0.45

.control
set num_threads=1
save vin top sample vdd vss xdut.sample_b xdut.delay_mid xdut.plate_reset xdut.gate xdut.well
+ xdut.boost_top xdut.boost_bottom xdut.turn_on xdut.gate_discharge
tran 0.2n 6.6u

* terminals d g s b of every device in the block
set name = ( invn invp dln1 dlp1 dln2 dlp2 sw wellin welloff botin keep casc charge on botoff start stop off )
set d = ( xdut.sample_b xdut.sample_b xdut.delay_mid xdut.delay_mid xdut.plate_reset xdut.plate_reset top xdut.well xdut.well xdut.boost_bottom xdut.turn_on xdut.gate xdut.boost_top xdut.gate xdut.boost_bottom xdut.turn_on xdut.turn_on xdut.gate_discharge )
set g = ( sample sample xdut.sample_b xdut.sample_b xdut.delay_mid xdut.delay_mid xdut.gate xdut.gate xdut.plate_reset xdut.gate xdut.gate vdd xdut.gate xdut.turn_on xdut.plate_reset sample sample xdut.sample_b )
set s = ( vss vdd vss vdd vss vdd vin vin vss vin xdut.boost_bottom xdut.gate_discharge vdd xdut.boost_top vss xdut.boost_bottom vdd vss )
set b = ( vss vdd vss vdd vss vdd xdut.well xdut.well vss xdut.well xdut.well xdut.well xdut.boost_top xdut.boost_top vss vss vdd vss )

let worst = 0
let i = 1
while i <= 18
  set dn = $d[$&i]
  set gn = $g[$&i]
  set sn = $s[$&i]
  set bn = $b[$&i]
  let vgs = vecmax(abs(v($gn) - v($sn)))
  let vgd = vecmax(abs(v($gn) - v($dn)))
  let vgb = vecmax(abs(v($gn) - v($bn)))
  let vds = vecmax(abs(v($dn) - v($sn)))
  let vdb = vecmax(abs(v($dn) - v($bn)))
  let vsb = vecmax(abs(v($sn) - v($bn)))
  let device = vgs
  let device = (device + vgd + abs(device - vgd)) / 2
  let device = (device + vgb + abs(device - vgb)) / 2
  let device = (device + vds + abs(device - vds)) / 2
  let device = (device + vdb + abs(device - vdb)) / 2
  let device = (device + vsb + abs(device - vsb)) / 2
  echo "device $name[$&i]: vgs $&vgs vgd $&vgd vgb $&vgb vds $&vds vdb $&vdb vsb $&vsb"
  let worst = (worst + device + abs(worst - device)) / 2
  let i = i + 1
end
echo "max_terminal_v = $&worst"
.endc
.end
