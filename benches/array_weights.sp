* array_weights: each bit's capacitance to the top plate and the top plate's total, array alone

* The top plate is driven and every bottom plate is held at ground by its own source, so each
* source's current gives that net's capacitance to the top plate. At 1 MHz the MIM's series
* resistance does not show.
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
ac lin 1 1meg 1meg

* capacitance to the top plate in fF
let omega = 2 * pi * 1e6
let c8 = imag(i(vb8)) / omega * 1e15
let c7 = imag(i(vb7)) / omega * 1e15
let c6 = imag(i(vb6)) / omega * 1e15
let c5 = imag(i(vb5)) / omega * 1e15
let c4 = imag(i(vb4)) / omega * 1e15
let c3 = imag(i(vb3)) / omega * 1e15
let c2 = imag(i(vb2)) / omega * 1e15
let c1 = imag(i(vb1)) / omega * 1e15
let c0 = imag(i(vb0)) / omega * 1e15
let cvss = imag(i(vvss)) / omega * 1e15
let ctot = -imag(i(vtop)) / omega * 1e15
let csum = c8 + c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0
let csub = ctot - csum - cvss

* weights against the binary sum, which spans 511 LSB
let cu = csum / 511
let e8 = c8 / cu - 256
let e7 = c7 / cu - 128
let e6 = c6 / cu - 64
let e5 = c5 / cu - 32
let e4 = c4 / cu - 16
let e3 = c3 / cu - 8
let e2 = c2 / cu - 4
let e1 = c1 / cu - 2
let e0 = c0 / cu - 1
* largest magnitude, pairwise
let worst = abs(e8)
let worst = (worst + abs(e7) + abs(worst - abs(e7))) / 2
let worst = (worst + abs(e6) + abs(worst - abs(e6))) / 2
let worst = (worst + abs(e5) + abs(worst - abs(e5))) / 2
let worst = (worst + abs(e4) + abs(worst - abs(e4))) / 2
let worst = (worst + abs(e3) + abs(worst - abs(e3))) / 2
let worst = (worst + abs(e2) + abs(worst - abs(e2))) / 2
let worst = (worst + abs(e1) + abs(worst - abs(e1))) / 2
let worst = (worst + abs(e0) + abs(worst - abs(e0))) / 2
let ctot_cu = ctot / cu

echo "cu_ff = $&cu"
echo "c_bits_ff = $&csum"
echo "c_top_vss_ff = $&cvss"
echo "c_top_substrate_ff = $&csub"
echo "ctot_ff = $&ctot"
echo "ctot_cu = $&ctot_cu"
echo "weight_error_b8_lsb = $&e8"
echo "weight_error_b7_lsb = $&e7"
echo "weight_error_b6_lsb = $&e6"
echo "weight_error_b5_lsb = $&e5"
echo "weight_error_b4_lsb = $&e4"
echo "weight_error_b3_lsb = $&e3"
echo "weight_error_b2_lsb = $&e2"
echo "weight_error_b1_lsb = $&e1"
echo "weight_error_b0_lsb = $&e0"
echo "weight_error_lsb = $&worst"
.endc
.end
