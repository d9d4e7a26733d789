function: calibration, then checkerboard and inverse at 100 MHz
.include $ROOT/cells/array_wired.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/function_stimulus.inc
.include $ROOT/benches/macro_fixture.inc


* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vperiph#branch vcells#branch
+ xmacro.xarray.xc0_0.q xmacro.xarray.xc1_0.q xmacro.xarray.xc2_0.q xmacro.xarray.xc3_0.q
+ xmacro.xarray.xc4_0.q xmacro.xarray.xc5_0.q xmacro.xarray.xc6_0.q xmacro.xarray.xc7_0.q
+ xmacro.xarray.xc8_0.q xmacro.xarray.xc9_0.q xmacro.xarray.xc10_0.q xmacro.xarray.xc11_0.q
+ xmacro.xarray.xc12_0.q xmacro.xarray.xc13_0.q xmacro.xarray.xc14_0.q xmacro.xarray.xc15_0.q
+ xmacro.xarray.xc0_15.q xmacro.xarray.xc1_15.q xmacro.xarray.xc2_15.q xmacro.xarray.xc3_15.q
+ xmacro.xarray.xc4_15.q xmacro.xarray.xc5_15.q xmacro.xarray.xc6_15.q xmacro.xarray.xc7_15.q
+ xmacro.xarray.xc8_15.q xmacro.xarray.xc9_15.q xmacro.xarray.xc10_15.q xmacro.xarray.xc11_15.q
+ xmacro.xarray.xc12_15.q xmacro.xarray.xc13_15.q xmacro.xarray.xc14_15.q xmacro.xarray.xc15_15.q
tran 0.5n $&stop_time
wrdata function_waves.txt clk rst_n cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vperiph#branch vcells#branch
+ xmacro.xarray.xc0_0.q xmacro.xarray.xc1_0.q xmacro.xarray.xc2_0.q xmacro.xarray.xc3_0.q
+ xmacro.xarray.xc4_0.q xmacro.xarray.xc5_0.q xmacro.xarray.xc6_0.q xmacro.xarray.xc7_0.q
+ xmacro.xarray.xc8_0.q xmacro.xarray.xc9_0.q xmacro.xarray.xc10_0.q xmacro.xarray.xc11_0.q
+ xmacro.xarray.xc12_0.q xmacro.xarray.xc13_0.q xmacro.xarray.xc14_0.q xmacro.xarray.xc15_0.q
+ xmacro.xarray.xc0_15.q xmacro.xarray.xc1_15.q xmacro.xarray.xc2_15.q xmacro.xarray.xc3_15.q
+ xmacro.xarray.xc4_15.q xmacro.xarray.xc5_15.q xmacro.xarray.xc6_15.q xmacro.xarray.xc7_15.q
+ xmacro.xarray.xc8_15.q xmacro.xarray.xc9_15.q xmacro.xarray.xc10_15.q xmacro.xarray.xc11_15.q
+ xmacro.xarray.xc12_15.q xmacro.xarray.xc13_15.q xmacro.xarray.xc14_15.q xmacro.xarray.xc15_15.q
.endc
.end
