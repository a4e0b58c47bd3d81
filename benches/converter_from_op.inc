* Pins of the whole converter from the operating point, shared by the command
* benches' decks. The run file sets trim and conversions and drives vin_src,
* one value a conversion, and the deck adds the converter itself. START rises
* before the third clock edge, so the first conversion's cycle 1 begins at edge0.

* A 1 Tohm shunt on every node gives the operating point a DC path everywhere. Without
* it one mismatch sample's operating point fell back to a transient one at tt (midscale
* bench in CI). It draws 0.45 pA from the held top plate, 0.0003 LSB over a conversion.
.option rshunt=1e12

.param tcyc=357.142857n
.param edge0={2*tcyc}
.param tstop={edge0 + conversions*14*tcyc + tcyc}

* supplies and pins
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 50
iibias 0 ibias 1u
rvin vin_src vin 1k
.include benches/trim_pins.inc

* clock and start through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {tcyc} 1n 1n {tcyc/2 - 1n} {tcyc})
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {edge0 - tcyc/2} 0 {edge0 - tcyc/2 + 1n} {vdd})
rstart start_src start 100

.include spice/selsar_core.spice
