trip: replica bitline drop at the calibrated code
.include $ROOT/cells/array_replica.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/trip_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
tran 0.5n $&stop_time
wrdata trip_waves.txt clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
.endc
.end
