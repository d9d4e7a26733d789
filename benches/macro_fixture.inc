* Macro fixture shared by the macro benches
* Supplies, reference, input drivers, the macro and its output loads.

* supplies, measured apart
vperiph vdd 0 {vdd}
vcells vdd_array 0 {vdd}

* replica reference 150 mV below precharge, through 2 kOhm with 2 pF of decoupling
vref_src vref_src 0 {vdd-0.15}
rref vref_src vref 2k
cref vref 0 2p

* input drivers: 100 ps edges through 1 kOhm, the clock through 300 Ohm
rclk clk_src clk 300
rrst rst_n_src rst_n 1k
rce ce_src ce 1k
rwe we_src we 1k
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 a3_src a3 1k
rdin0 din0_src din0 1k
rdin1 din1_src din1 1k
rdin2 din2_src din2 1k
rdin3 din3_src din3 1k
rdin4 din4_src din4 1k
rdin5 din5_src din5 1k
rdin6 din6_src din6 1k
rdin7 din7_src din7 1k
rdin8 din8_src din8 1k
rdin9 din9_src din9 1k
rdin10 din10_src din10 1k
rdin11 din11_src din11 1k
rdin12 din12_src din12 1k
rdin13 din13_src din13 1k
rdin14 din14_src din14 1k
rdin15 din15_src din15 1k

* delay code pins, held through 10 kOhm at the levels that parameters pin_code
* (0 to 15) and pin_sel (0 or 1) ask for. Both are 0 in every bench of the
* specification (code_sel low, pins low); a read run with signoff sim --at
* pin_code=N --at pin_sel=1 takes a code found at another supply and temperature.
.param pin_code=0 pin_sel=0
vcode0 code0_src 0 {vdd*(pin_code-2*floor(pin_code/2))}
vcode1 code1_src 0 {vdd*(floor(pin_code/2)-2*floor(pin_code/4))}
vcode2 code2_src 0 {vdd*(floor(pin_code/4)-2*floor(pin_code/8))}
vcode3 code3_src 0 {vdd*(floor(pin_code/8)-2*floor(pin_code/16))}
vcode_sel code_sel_src 0 {vdd*pin_sel}
rcode0 code0_src code0 10k
rcode1 code1_src code1 10k
rcode2 code2_src code2 10k
rcode3 code3_src code3 10k
rcode_sel code_sel_src code_sel 10k

xmacro clk ce we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ rst_n code0 code1 code2 code3 code_sel cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3
+ vref vdd vdd_array 0 sram16x16

* output loads
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f
ccal_done cal_done 0 5f
ccal_fail cal_fail 0 5f
ccal_code0 cal_code0 0 5f
ccal_code1 cal_code1 0 5f
ccal_code2 cal_code2 0 5f
ccal_code3 cal_code3 0 5f

