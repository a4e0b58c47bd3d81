* model_taps: the trim ladder's tap at every code, with refsel on TAP as its load

vdd vdd 0 {vdd}
vsource vsource 0 {vref}
rsource vsource vref 50
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
vselect select_in 0 0
xselectbuf select select_in vdd 0 sg13g2_buf_1
xrefsel vref tap select ref vdd 0 refsel
xwiretap tap 0 cparasitic c=10f
xwireref ref 0 cparasitic c=5f

.control
set num_threads=1
set numdgt=9
* Each code's operating point goes straight to gmin stepping: the plain Newton start
* fails on this ladder every time, and skipping it cuts the run by about 40% with the
* same taps to 1 nV.
option noopiter
op
set high = $&v(vdd)
destroy all

set code = 0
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
  let vref_now = v(vref)
  echo "tap_$code = $&tap_now"
  echo "vref_$code = $&vref_now"
  let code_next = $code + 1
  set code = $&code_next
  destroy all
end
end
end
end
end
.endc
.end
