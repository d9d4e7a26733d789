cal_stored: calibration with the calibrated row's column-15 cell holding 1
* The trip bench, with the cell of row 0 in column 15 started at 1. Every dummy
* read of calibration reads row 0, so with a 1 there blb15 falls beside the
* replica column in each trial; at power-up the cell holds either value.
.include $ROOT/cells/array_replica.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/trip_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

* the stored 1 on the bl side, qb low
.ic v(xmacro.xarray.xc0_15.q)={vdd} v(xmacro.xarray.xc0_15.qb)=0

.control
save clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
tran 0.5n $&stop_time
wrdata cal_stored_waves.txt clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
.endc
.end
