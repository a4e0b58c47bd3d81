selsar midscale: one lower-half conversion near midscale, read at its last decision
* run.spice, written by the command bench, holds the corner, the controller,
* the trim code and VIN. TOP is read as held at the MSB decision and again at the
* last decision, when bit 0's trial is grounded and TOP and TAP carry every kick
* of the reference switch.

.include run.spice
.include benches/converter_from_op.inc
.include benches/converter_codes.inc

.csparam held={edge0 + 3.5*tcyc - 5n} last={edge0 + 12.5*tcyc - 5n}
* The run ends once the code is read, half a cycle after DONE rises.
.tran 5n {edge0 + 13.5*tcyc + 20n} 0 50n

.control
save v(xdut.xcore.top) v(xdut.xcore.tap) v(vref)
run
meas tran top_held find v(xdut.xcore.top) at=$&held
meas tran top_last find v(xdut.xcore.top) at=$&last
meas tran tap_last find v(xdut.xcore.tap) at=$&last
meas tran vref_pin find v(vref) at=$&last
.endc

.include benches/converter_waves.inc
.end
