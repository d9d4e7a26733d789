read: calibration, then the farthest word written and read in both polarities
* The replica column, row 0, the accessed words and bits 0 and 15 are whole cells
.include $ROOT/cells/array_critical.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/read_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ dout0 dout15 xmacro.sae xmacro.rbl xmacro.rblb
+ xmacro.bl0 xmacro.blb0 xmacro.bl15 xmacro.blb15
+ xmacro.xarray.xc15_0.q xmacro.xarray.xc15_15.q xmacro.wl15 xmacro.resolved
tran 0.5n $&stop_time
wrdata read_waves.txt clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ dout0 dout15 xmacro.sae xmacro.rbl xmacro.rblb
+ xmacro.bl0 xmacro.blb0 xmacro.bl15 xmacro.blb15
+ xmacro.xarray.xc15_0.q xmacro.xarray.xc15_15.q xmacro.wl15 xmacro.resolved
.endc
.end
