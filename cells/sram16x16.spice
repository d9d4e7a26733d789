* Indigo-Strobe 16 x 16 SRAM macro
.subckt sram16x16 clk ce we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ rst_n code0 code1 code2 code3 code_sel cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ vref vdd vdd_array vss

* timing and row decode
xtiming clk ce we busy cal_req fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd_array vdd vss timing
xdecoder clk_buf a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss decoder

* read wordline timer at the calibrated code, and the write wordline timer
xdelay_read start_rd fire_r code_eff0 code_eff1 code_eff2 code_eff3 vdd vss delay_line
xdelay_write start_wr fire_w vdd vss write_delay

* bitcell array and replica column
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl rblb vdd_array vss array

* data flops
xdin0 clk_din din0 d0 db0 vdd vss dff
xdin1 clk_din din1 d1 db1 vdd vss dff
xdin2 clk_din din2 d2 db2 vdd vss dff
xdin3 clk_din din3 d3 db3 vdd vss dff
xdin4 clk_din din4 d4 db4 vdd vss dff
xdin5 clk_din din5 d5 db5 vdd vss dff
xdin6 clk_din din6 d6 db6 vdd vss dff
xdin7 clk_din din7 d7 db7 vdd vss dff
xdin8 clk_din din8 d8 db8 vdd vss dff
xdin9 clk_din din9 d9 db9 vdd vss dff
xdin10 clk_din din10 d10 db10 vdd vss dff
xdin11 clk_din din11 d11 db11 vdd vss dff
xdin12 clk_din din12 d12 db12 vdd vss dff
xdin13 clk_din din13 d13 db13 vdd vss dff
xdin14 clk_din din14 d14 db14 vdd vss dff
xdin15 clk_din din15 d15 db15 vdd vss dff

* column periphery
xcol0 d0 db0 bl0 blb0 pre_b wr_en vdd_array vss column
xcol1 d1 db1 bl1 blb1 pre_b wr_en vdd_array vss column
xcol2 d2 db2 bl2 blb2 pre_b wr_en vdd_array vss column
xcol3 d3 db3 bl3 blb3 pre_b wr_en vdd_array vss column
xcol4 d4 db4 bl4 blb4 pre_b wr_en vdd_array vss column
xcol5 d5 db5 bl5 blb5 pre_b wr_en vdd_array vss column
xcol6 d6 db6 bl6 blb6 pre_b wr_en vdd_array vss column
xcol7 d7 db7 bl7 blb7 pre_b wr_en vdd_array vss column
xcol8 d8 db8 bl8 blb8 pre_b wr_en vdd_array vss column
xcol9 d9 db9 bl9 blb9 pre_b wr_en vdd_array vss column
xcol10 d10 db10 bl10 blb10 pre_b wr_en vdd_array vss column
xcol11 d11 db11 bl11 blb11 pre_b wr_en vdd_array vss column
xcol12 d12 db12 bl12 blb12 pre_b wr_en vdd_array vss column
xcol13 d13 db13 bl13 blb13 pre_b wr_en vdd_array vss column
xcol14 d14 db14 bl14 blb14 pre_b wr_en vdd_array vss column
xcol15 d15 db15 bl15 blb15 pre_b wr_en vdd_array vss column

* sense amplifiers, data
xsa0 bl0 blb0 sae dout0 vdd vss sense_amp
xsa1 bl1 blb1 sae dout1 vdd vss sense_amp
xsa2 bl2 blb2 sae dout2 vdd vss sense_amp
xsa3 bl3 blb3 sae dout3 vdd vss sense_amp
xsa4 bl4 blb4 sae dout4 vdd vss sense_amp
xsa5 bl5 blb5 sae dout5 vdd vss sense_amp
xsa6 bl6 blb6 sae dout6 vdd vss sense_amp
xsa7 bl7 blb7 sae dout7 vdd vss sense_amp
xsa8 bl8 blb8 sae dout8 vdd vss sense_amp
xsa9 bl9 blb9 sae dout9 vdd vss sense_amp
xsa10 bl10 blb10 sae dout10 vdd vss sense_amp
xsa11 bl11 blb11 sae dout11 vdd vss sense_amp
xsa12 bl12 blb12 sae dout12 vdd vss sense_amp
xsa13 bl13 blb13 sae dout13 vdd vss sense_amp
xsa14 bl14 blb14 sae dout14 vdd vss sense_amp
xsa15 bl15 blb15 sae dout15 vdd vss sense_amp

* replica amplifier: resolved rises when rbl has fallen below the rblb reference
xsa_replica rblb rbl sae resolved vdd vss replica_amp

* wire across the 17 columns (about 45 um of metal at 0.12 fF/um)
cw_clk_buf clk_buf vss 6f
cw_pre_b pre_b vss 6f
cw_wr_en wr_en vss 6f
cw_sae sae vss 6f
* wire along the decoder (16 rows of 1.8 um)
cw_wlen wlen vss 4f

* calibration FSM (SystemVerilog through d_cosim); bit order is the wrapper's, MSB first
aeval_in [clk rst_n resolved code_sel code3 code2 code1 code0]
+ [fsm_clk fsm_rst_n fsm_resolved fsm_code_sel fsm_code3 fsm_code2 fsm_code1 fsm_code0] fsm_in
afsm [fsm_clk fsm_rst_n fsm_resolved fsm_code_sel fsm_code3 fsm_code2 fsm_code1 fsm_code0]
+ [fsm_cal_req fsm_busy fsm_eff3 fsm_eff2 fsm_eff1 fsm_eff0 fsm_done fsm_fail fsm_cal3 fsm_cal2 fsm_cal1 fsm_cal0] fsm_logic
aeval_out [fsm_cal_req fsm_busy fsm_eff3 fsm_eff2 fsm_eff1 fsm_eff0 fsm_done fsm_fail fsm_cal3 fsm_cal2 fsm_cal1 fsm_cal0]
+ [cal_req_drv busy_drv code_eff3_drv code_eff2_drv code_eff1_drv code_eff0_drv cal_done_drv cal_fail_drv
+ cal_code3_drv cal_code2_drv cal_code1_drv cal_code0_drv] fsm_out

* output resistance of the FSM's standard cells (about 2 kOhm for a small sky130 driver)
rfsm0 cal_req_drv cal_req 2k
rfsm1 busy_drv busy 2k
rfsm2 code_eff3_drv code_eff3 2k
rfsm3 code_eff2_drv code_eff2 2k
rfsm4 code_eff1_drv code_eff1 2k
rfsm5 code_eff0_drv code_eff0 2k
rfsm6 cal_done_drv cal_done 2k
rfsm7 cal_fail_drv cal_fail 2k
rfsm8 cal_code3_drv cal_code3 2k
rfsm9 cal_code2_drv cal_code2 2k
rfsm10 cal_code1_drv cal_code1 2k
rfsm11 cal_code0_drv cal_code0 2k

* bridge delays set explicitly, because the XSPICE default is 1 ns
.model fsm_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p)
.model fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=80p t_fall=80p)
.model fsm_logic d_cosim(simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=50p)
.ends sram16x16
