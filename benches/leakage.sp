leakage: checkerboard written, then idle with the clock stopped
.include $ROOT/cells/array_wired.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/leakage_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk vcells#branch xmacro.xarray.xc0_0.q xmacro.xarray.xc0_15.q xmacro.xarray.xc15_0.q xmacro.xarray.xc15_15.q
+ xmacro.xarray.xc7_8.q xmacro.xarray.xc8_7.q
tran 0.5n $&stop_time
wrdata leakage_waves.txt clk vcells#branch xmacro.xarray.xc0_0.q xmacro.xarray.xc0_15.q xmacro.xarray.xc15_0.q
+ xmacro.xarray.xc15_15.q xmacro.xarray.xc7_8.q xmacro.xarray.xc8_7.q
.endc
.end
