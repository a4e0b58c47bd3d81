selsar tap: the trim ladder's tap at one code
* run.spice, written by the command bench, holds the corner and the trim code.

.include run.spice

vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 50
.include benches/trim_pins.inc
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder

.control
op
let tap_v = v(tap)
echo "tap_v = $&tap_v"
.endc
.end
