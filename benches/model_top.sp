* model_top: top-plate capacitance of the switch, comparator and wire beside the array

* The array is measured on its own (model_array.sp). Here the top plate is swept over each
* half's path with the reference of that half selected, and the small-signal capacitance at
* each level includes the preamp's Miller term while it amplifies.
vtop top 0 dc 0.45 ac 1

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
vselect select_in 0 {vdd}
xselectbuf refsel select_in vdd 0 sg13g2_buf_1
xrefsel vref tap refsel ref vdd 0 refsel

* comparator in its amplifying phase: clock high, StrongARM in reset
iibias 0 ibias 1u
xbias ibias vbp vdd 0 bias
vclock clock_in 0 {vdd}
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
let omega = 2 * pi * 1e6

* points 0 to 10: VREF selected, 0.45 V to 0.7 V; points 11 to 21: TAP selected, 0.2 V to 0.45 V
let point = 0
foreach mode 1 0
  set first = 0.45
  if $mode = 0
    set first = 0.2
    alter vselect dc = 0
  end
  let k = 0
  while k < 11
    let level = $first + 0.025 * k
    alter vtop dc = $&level
    op
    ac lin 1 1meg 1meg
    let c = -imag(i(vtop)) / omega
    echo "top_level_$&point = $&level"
    echo "top_f_$&point = $&c"
    destroy all
    let k = k + 1
    let point = point + 1
  end
end
.endc
.end
