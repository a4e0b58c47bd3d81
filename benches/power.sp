selsar power: whole converter with the controller cosimulated, pin power and the logic's inputs
* run.spice, written by the command bench, holds the corner, the controller,
* the trim code and VIN. The bench averages the pin power over the window it
* sets, which leaves out the first conversion after the idle.
* The bench's buffers on D and DONE sit on VDD and are counted with the pin.
* D changes once a conversion, so their share is small; it was not measured.

.include run.spice
.include benches/converter_from_op.inc
.include benches/converter_pins.inc

.tran 5n {tstop} 0 50n

.control
save v(vdd) i(vdd) v(vref) i(vref_src) v(ibias) v(xdut.xcore.clk_i) v(start) v(xdut.xcore.comp)
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat v(vdd) i(vdd) v(vref) i(vref_src) v(ibias)

* The logic's inputs as the interface cells see them, on the simulator's own
* time points, so that the gate run replays each edge as it was.
wrdata logic_inputs.dat v(xdut.xcore.clk_i) v(start) v(xdut.xcore.comp)
.endc

.include benches/converter_waves.inc
.end
