write: calibration, the opposite value, then the write that flips the farthest cell
* The replica column, row 0, the accessed words and bits 0 and 15 are whole cells
.include $ROOT/cells/array_critical.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/write_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk rst_n dout15 xmacro.wl15 xmacro.xarray.xc15_15.q xmacro.xarray.xc15_15.qb
tran 0.5n $&stop_time
wrdata write_waves.txt clk rst_n dout15 xmacro.wl15 xmacro.xarray.xc15_15.q xmacro.xarray.xc15_15.qb
.endc
.end
