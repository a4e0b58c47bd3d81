selsar conversions: DC inputs from the operating point
* run.spice, written by the command bench, holds the corner, the controller,
* the trim code and VIN's steps, one value a conversion.

.include run.spice
.include benches/converter_from_op.inc
.include benches/converter_codes.inc

.tran 5n {tstop} 0 50n

.control
run
.endc

.include benches/converter_waves.inc
.end
