model path: clock to wordline, far-cell pulse, sense timing and bitlines in place
.include $ROOT/cells/array_replica.spice

* Reads of word 0 at codes 2 and 7 on the macro's own read path: timing,
* decoder, both delay lines, row 0 and the replica column, every column and
* amplifier. The first clock edge is idle, so the timing block's flops hold
* a sampled state before the first read. Word 0 starts at its data through
* .ic lines that the bench adds, because a write cycle costs as much as a
* read.

vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd-0.15}
rref vref_src vref 2k
cref vref 0 2p

* clock, access and code inputs through a real source impedance
vclk clk_src 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 300
vce ce_src 0 pwl(0 0 6n 0 6.1n {vdd})
rce ce_src ce 1k
vwe we_src 0 0
rwe we_src we 1k
vcode0 code0_src 0 pwl(0 0 16n 0 16.1n {vdd})
rcode0 code0_src code0 2k
vcode1 code1_src 0 {vdd}
rcode1 code1_src code1 2k
vcode2 code2_src 0 pwl(0 0 16n 0 16.1n {vdd})
rcode2 code2_src code2 2k
vcode3 code3_src 0 0
rcode3 code3_src code3 2k

* read path
xtiming clk ce we 0 0 fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd vdd 0 timing
xdecoder clk_buf 0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder
xdelay_read start_rd fire_r code0 code1 code2 code3 vdd 0 delay_line
xdelay_write start_wr fire_w vdd 0 write_delay
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl rblb vdd 0 array
xsa_replica rblb rbl sae resolved vdd 0 replica_amp

* columns
* The din flops are left out and their outputs come from sources through
* 1 kOhm, because they hold still through reads. clk_din carries their
* clock inputs and wire, about 40 fF.
cclk_din clk_din 0 40f
vd0 d0_src 0 {vdd*0}
rd0 d0_src d0 1k
vdb0 db0_src 0 {vdd*1}
rdb0 db0_src db0 1k
xcol0 d0 db0 bl0 blb0 pre_b wr_en vdd 0 column
vd1 d1_src 0 {vdd*1}
rd1 d1_src d1 1k
vdb1 db1_src 0 {vdd*0}
rdb1 db1_src db1 1k
xcol1 d1 db1 bl1 blb1 pre_b wr_en vdd 0 column
vd2 d2_src 0 {vdd*0}
rd2 d2_src d2 1k
vdb2 db2_src 0 {vdd*1}
rdb2 db2_src db2 1k
xcol2 d2 db2 bl2 blb2 pre_b wr_en vdd 0 column
vd3 d3_src 0 {vdd*1}
rd3 d3_src d3 1k
vdb3 db3_src 0 {vdd*0}
rdb3 db3_src db3 1k
xcol3 d3 db3 bl3 blb3 pre_b wr_en vdd 0 column
vd4 d4_src 0 {vdd*0}
rd4 d4_src d4 1k
vdb4 db4_src 0 {vdd*1}
rdb4 db4_src db4 1k
xcol4 d4 db4 bl4 blb4 pre_b wr_en vdd 0 column
vd5 d5_src 0 {vdd*1}
rd5 d5_src d5 1k
vdb5 db5_src 0 {vdd*0}
rdb5 db5_src db5 1k
xcol5 d5 db5 bl5 blb5 pre_b wr_en vdd 0 column
vd6 d6_src 0 {vdd*0}
rd6 d6_src d6 1k
vdb6 db6_src 0 {vdd*1}
rdb6 db6_src db6 1k
xcol6 d6 db6 bl6 blb6 pre_b wr_en vdd 0 column
vd7 d7_src 0 {vdd*1}
rd7 d7_src d7 1k
vdb7 db7_src 0 {vdd*0}
rdb7 db7_src db7 1k
xcol7 d7 db7 bl7 blb7 pre_b wr_en vdd 0 column
vd8 d8_src 0 {vdd*0}
rd8 d8_src d8 1k
vdb8 db8_src 0 {vdd*1}
rdb8 db8_src db8 1k
xcol8 d8 db8 bl8 blb8 pre_b wr_en vdd 0 column
vd9 d9_src 0 {vdd*1}
rd9 d9_src d9 1k
vdb9 db9_src 0 {vdd*0}
rdb9 db9_src db9 1k
xcol9 d9 db9 bl9 blb9 pre_b wr_en vdd 0 column
vd10 d10_src 0 {vdd*0}
rd10 d10_src d10 1k
vdb10 db10_src 0 {vdd*1}
rdb10 db10_src db10 1k
xcol10 d10 db10 bl10 blb10 pre_b wr_en vdd 0 column
vd11 d11_src 0 {vdd*1}
rd11 d11_src d11 1k
vdb11 db11_src 0 {vdd*0}
rdb11 db11_src db11 1k
xcol11 d11 db11 bl11 blb11 pre_b wr_en vdd 0 column
vd12 d12_src 0 {vdd*0}
rd12 d12_src d12 1k
vdb12 db12_src 0 {vdd*1}
rdb12 db12_src db12 1k
xcol12 d12 db12 bl12 blb12 pre_b wr_en vdd 0 column
vd13 d13_src 0 {vdd*1}
rd13 d13_src d13 1k
vdb13 db13_src 0 {vdd*0}
rdb13 db13_src db13 1k
xcol13 d13 db13 bl13 blb13 pre_b wr_en vdd 0 column
vd14 d14_src 0 {vdd*0}
rd14 d14_src d14 1k
vdb14 db14_src 0 {vdd*1}
rdb14 db14_src db14 1k
xcol14 d14 db14 bl14 blb14 pre_b wr_en vdd 0 column
vd15 d15_src 0 {vdd*1}
rd15 d15_src d15 1k
vdb15 db15_src 0 {vdd*0}
rdb15 db15_src db15 1k
xcol15 d15 db15 bl15 blb15 pre_b wr_en vdd 0 column

* amplifiers and their outputs' loads
xsa0 bl0 blb0 sae dout0 vdd 0 sense_amp
cdout0 dout0 0 10f
xsa1 bl1 blb1 sae dout1 vdd 0 sense_amp
cdout1 dout1 0 10f
xsa2 bl2 blb2 sae dout2 vdd 0 sense_amp
cdout2 dout2 0 10f
xsa3 bl3 blb3 sae dout3 vdd 0 sense_amp
cdout3 dout3 0 10f
xsa4 bl4 blb4 sae dout4 vdd 0 sense_amp
cdout4 dout4 0 10f
xsa5 bl5 blb5 sae dout5 vdd 0 sense_amp
cdout5 dout5 0 10f
xsa6 bl6 blb6 sae dout6 vdd 0 sense_amp
cdout6 dout6 0 10f
xsa7 bl7 blb7 sae dout7 vdd 0 sense_amp
cdout7 dout7 0 10f
xsa8 bl8 blb8 sae dout8 vdd 0 sense_amp
cdout8 dout8 0 10f
xsa9 bl9 blb9 sae dout9 vdd 0 sense_amp
cdout9 dout9 0 10f
xsa10 bl10 blb10 sae dout10 vdd 0 sense_amp
cdout10 dout10 0 10f
xsa11 bl11 blb11 sae dout11 vdd 0 sense_amp
cdout11 dout11 0 10f
xsa12 bl12 blb12 sae dout12 vdd 0 sense_amp
cdout12 dout12 0 10f
xsa13 bl13 blb13 sae dout13 vdd 0 sense_amp
cdout13 dout13 0 10f
xsa14 bl14 blb14 sae dout14 vdd 0 sense_amp
cdout14 dout14 0 10f
xsa15 bl15 blb15 sae dout15 vdd 0 sense_amp
cdout15 dout15 0 10f

* wire across the columns and along the decoder, as in the macro
cw_clk_buf clk_buf 0 6f
cw_pre_b pre_b 0 6f
cw_wr_en wr_en 0 6f
cw_sae sae 0 6f
cw_wlen wlen 0 4f

* KLU, because the sparse default took half as long again on the macro
.options klu
.end
