* model_array: each bit's capacitance to the top plate, Cfix and the total

* top plate driven, every other net held at ground by its own source
vtop top 0 dc 0 ac 1
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vvss vss 0 0
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac_array

.control
set num_threads=1
set numdgt=9
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c8 = imag(i(vb8)) / omega
let c7 = imag(i(vb7)) / omega
let c6 = imag(i(vb6)) / omega
let c5 = imag(i(vb5)) / omega
let c4 = imag(i(vb4)) / omega
let c3 = imag(i(vb3)) / omega
let c2 = imag(i(vb2)) / omega
let c1 = imag(i(vb1)) / omega
let c0 = imag(i(vb0)) / omega
let cvss = imag(i(vvss)) / omega
let ctot = -imag(i(vtop)) / omega
echo "bit8_f = $&c8"
echo "bit7_f = $&c7"
echo "bit6_f = $&c6"
echo "bit5_f = $&c5"
echo "bit4_f = $&c4"
echo "bit3_f = $&c3"
echo "bit2_f = $&c2"
echo "bit1_f = $&c1"
echo "bit0_f = $&c0"
echo "vss_f = $&cvss"
echo "ctot_f = $&ctot"
.endc
.end
