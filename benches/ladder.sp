* ladder: trim ladder current, tap step and span over all 32 codes

* supplies and reference
vdd vdd 0 {vdd}
vsource vsource 0 {vref}
rsource vsource vref 50

* trim code from static levels
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder

* tap load as in the core: refsel with TAP selected
vselect select_in 0 0
xselectbuf select select_in vdd 0 sg13g2_buf_1
xrefsel vref tap select ref vdd 0 refsel
xwiretap tap 0 cparasitic c=10f
xwireref ref 0 cparasitic c=5f

* small-signal probe for the tap's Thevenin resistance and decoupling
iprobe 0 tap dc 0 ac 1

.control
set num_threads=1
* Each code's operating point goes straight to gmin stepping: the plain Newton start
* fails on this ladder every time, and skipping it cuts the run by about 40% with the
* same taps to 1 nV.
option noopiter
op
set high = $&v(vdd)
destroy all

* every code in ascending order, one operating point each
set code = 0
set step_max = -1e9
set step_min = 1e9
set current_max = 0
foreach level4 0 $high
foreach level3 0 $high
foreach level2 0 $high
foreach level1 0 $high
foreach level0 0 $high
  alter vtrim4 dc = $level4
  alter vtrim3 dc = $level3
  alter vtrim2 dc = $level2
  alter vtrim1 dc = $level1
  alter vtrim0 dc = $level0
  op
  let tap_now = v(tap)
  let current_now = -i(vsource) * 1e6
  if $code = 0
    set tap_first = $&tap_now
  else
    let step_now = (tap_now - $tap_last) / 488.28125e-6
    if step_now > $step_max
      set step_max = $&step_now
    end
    if step_now < $step_min
      set step_min = $&step_now
    end
  end
  if current_now > $current_max
    set current_max = $&current_now
  end
  set tap_last = $&tap_now
  let code_next = $code + 1
  set code = $&code_next
  destroy all
end
end
end
end
end

let span = ($tap_last - $tap_first) / 488.28125e-6
let tap_centre = ($tap_first + $tap_last) / 2
echo "current_ua = $current_max"
echo "step_max_lsb = $step_max"
echo "step_min_lsb = $step_min"
echo "span_lsb = $&span"
echo "tap_centre_v = $&tap_centre"
echo "tap_code0_v = $tap_first"
echo "tap_code31_v = $tap_last"

* tap wake-up at code 16, from its admittance at 10 kHz
alter vtrim4 dc = $high
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
set tap_mid = $&v(tap)
ac lin 1 10k 10k
let admittance = 1 / v(tap)
let resistance = 1 / real(admittance)
let decoupling = imag(admittance) / (2 * pi * 10e3)
let wake = resistance * decoupling * ln($tap_mid / (0.25 * 488.28125e-6))
let resistance_kohm = resistance / 1e3
let decoupling_pf = decoupling * 1e12
let wake_us = wake * 1e6
echo "tap_resistance_kohm = $&resistance_kohm"
echo "tap_decoupling_pf = $&decoupling_pf"
echo "tap_wake_us = $&wake_us"
.endc

.end
