model read: calibration, then word 0 written and read at a code forced through the pins
* The replica column and row 0 are whole cells, as in the trip bench. The
* model bench starts word 0 at its inverse through .ic lines, sets the code
* pins, and adds a time-step grid through the measured read.
.include $ROOT/cells/array_replica.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/model_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu
.end
