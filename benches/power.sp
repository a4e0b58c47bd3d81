selsar power: whole converter with the controller as kit gates
* run.spice, written by the command bench, holds the corner, the gate-level
* controller, the trim code and VIN. The first conversion follows the idle, so
* power is averaged over the others.

.include run.spice
.include benches/converter_from_op.inc

* A shunt on every node let the controller alone, as gates, run through clock
* edges where it had stopped with 'timestep too small'. 1 Tohm draws 1.2 pA at most.
.options rshunt=1e12

.csparam from={edge0 + 14*tcyc} to={edge0 + conversions*14*tcyc}
.tran 5n {tstop} 0 50n

.control
save v(vdd) i(vdd) v(vref) i(vref_src) v(ibias)
run
let supply = -1e6*v(vdd)*i(vdd)
let reference = -1e6*v(vref)*i(vref_src)
* 1 uA flows into the pin, so its power in uW equals the pin voltage
let bias = v(ibias)
meas tran supply_uw avg supply from=$&from to=$&to
meas tran vref_uw avg reference from=$&from to=$&to
meas tran ibias_uw avg bias from=$&from to=$&to
let total = supply_uw + vref_uw + ibias_uw
echo "total_uw = $&total"
.endc

.include benches/converter_waves.inc
.end
