cal_drawn: calibration on the drawn array, row 0 column 15 holding 1
* The cal_stored bench with the whole array as Magic extracts it from
* layout/array.tcl (capacitance only, with its coupling capacitors), in place
* of the generated array. Run signoff extract signoff/array.toml array first
* (make cal-drawn does). The flat extraction names the cell's nodes xc0_15_q.
.include $ROOT/build/extracted/array.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/trip_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

* the stored 1 on the bl side, qb low
.ic v(xmacro.xarray.xc0_15_q)={vdd} v(xmacro.xarray.xc0_15_qb)=0

.control
save clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
tran 0.5n $&stop_time
wrdata cal_drawn_waves.txt clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ xmacro.sae xmacro.wl0 xmacro.rbl xmacro.rblb xmacro.resolved
.endc
.end
