cal_fsm d_cosim smoke test

.param supply = 1.8
.param edge = 100p

* Supply
vsupply vdd 0 {supply}

* Clock, 100 MHz with rising edges at 5 ns + k * 10 ns
vclock clock_source 0 pwl(0 0 {5n - edge/2} 0 {5n + edge/2} {supply}
+ {10n - edge} {supply} 10n 0) r=0
rclock clock_source clk 100
cclock clk 0 5f

* Reset, released between the edges at 25 ns and 35 ns
* The edges at 5, 15 and 25 ns reset the FSM, which a low rst_n alone does not.
vreset reset_source 0 pwl(0 0 32n 0 {32n + edge} {supply})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* Replica amplifier output, held high unless the control block lowers it
vresolved resolved_source 0 pwl(0 0 2n 0 {2n + edge} {supply})
rresolved resolved_source resolved 1k
cresolved resolved 0 5f

* User code pins, code 3 selected until 160 ns
vselect select_source 0 pwl(0 0 2n 0 {2n + edge} {supply} 160n {supply} {160n + edge} 0)
rselect select_source code_sel 1k
cselect code_sel 0 5f
vcode1 code1_source 0 pwl(0 0 2n 0 {2n + edge} {supply})
rcode1 code1_source code1 1k
ccode1 code1 0 5f
vcode0 code0_source 0 pwl(0 0 2n 0 {2n + edge} {supply})
rcode0 code0_source code0 1k
ccode0 code0 0 5f
rcode3 code3 0 1k
rcode2 code2 0 1k

* FSM and bridges
.model to_digital adc_bridge(in_low={0.4 * supply} in_high={0.6 * supply}
+ rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={supply} out_undef={supply / 2}
+ input_load=1f t_rise=80p t_fall=80p)
.model fsm d_cosim(simulation="build/cosim/cal_fsm_cosim.so" delay=50p)

ainputs [clk rst_n resolved code_sel code3 code2 code1 code0]
+ [d_clk d_rst_n d_resolved d_code_sel d_code3 d_code2 d_code1 d_code0] to_digital
afsm [d_clk d_rst_n d_resolved d_code_sel d_code3 d_code2 d_code1 d_code0]
+ [d_cal_req d_busy d_code_eff3 d_code_eff2 d_code_eff1 d_code_eff0
+ d_cal_done d_cal_fail d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0] fsm
aoutputs [d_cal_req d_busy d_code_eff3 d_code_eff2 d_code_eff1 d_code_eff0
+ d_cal_done d_cal_fail d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0]
+ [cal_req busy code_eff3 code_eff2 code_eff1 code_eff0
+ cal_done cal_fail cal_code3 cal_code2 cal_code1 cal_code0] to_analog

* Output loads
ccal_req cal_req 0 10f
cbusy busy 0 10f
ccode_eff3 code_eff3 0 10f
ccode_eff2 code_eff2 0 10f
ccode_eff1 code_eff1 0 10f
ccode_eff0 code_eff0 0 10f
ccal_done cal_done 0 10f
ccal_fail cal_fail 0 10f
ccal_code3 cal_code3 0 10f
ccal_code2 cal_code2 0 10f
ccal_code1 cal_code1 0 10f
ccal_code0 cal_code0 0 10f

.control
set num_threads=1
* Hold resolved low when the run defines resolved_low
if $?resolved_low
  alter @vresolved[pwl] = [ 0 0 1u 0 ]
end
save v(vdd) v(cal_req) v(busy) v(code_eff3) v(code_eff2) v(code_eff1) v(code_eff0)
+ v(cal_done) v(cal_fail) v(cal_code3) v(cal_code2) v(cal_code1) v(cal_code0)
tran 10p 200n

meas tran m_supply find v(vdd) at=1n

* Sample each trial between its request and the edge that takes it
meas tran m_code3_t1 find v(code_eff3) at=40n
meas tran m_code2_t1 find v(code_eff2) at=40n
meas tran m_code1_t1 find v(code_eff1) at=40n
meas tran m_code0_t1 find v(code_eff0) at=40n
meas tran m_req_t1 find v(cal_req) at=40n
meas tran m_code3_t2 find v(code_eff3) at=60n
meas tran m_code2_t2 find v(code_eff2) at=60n
meas tran m_code1_t2 find v(code_eff1) at=60n
meas tran m_code0_t2 find v(code_eff0) at=60n
meas tran m_req_t2 find v(cal_req) at=60n
meas tran m_code3_t3 find v(code_eff3) at=80n
meas tran m_code2_t3 find v(code_eff2) at=80n
meas tran m_code1_t3 find v(code_eff1) at=80n
meas tran m_code0_t3 find v(code_eff0) at=80n
meas tran m_req_t3 find v(cal_req) at=80n
meas tran m_code3_t4 find v(code_eff3) at=100n
meas tran m_code2_t4 find v(code_eff2) at=100n
meas tran m_code1_t4 find v(code_eff1) at=100n
meas tran m_code0_t4 find v(code_eff0) at=100n
meas tran m_req_t4 find v(cal_req) at=100n
meas tran m_code3_t5 find v(code_eff3) at=120n
meas tran m_code2_t5 find v(code_eff2) at=120n
meas tran m_code1_t5 find v(code_eff1) at=120n
meas tran m_code0_t5 find v(code_eff0) at=120n
meas tran m_req_t5 find v(cal_req) at=120n
meas tran m_req_gap find v(cal_req) at=50n
meas tran m_busy_cal find v(busy) at=40n

* Result after calibration, then with the pins released
meas tran m_done_at when v(cal_done)=0.9 rise=1
meas tran m_busy_end find v(busy) at=150n
meas tran m_done_end find v(cal_done) at=150n
meas tran m_fail_end find v(cal_fail) at=150n
meas tran m_cal3 find v(cal_code3) at=150n
meas tran m_cal2 find v(cal_code2) at=150n
meas tran m_cal1 find v(cal_code1) at=150n
meas tran m_cal0 find v(cal_code0) at=150n
meas tran m_pins3 find v(code_eff3) at=150n
meas tran m_pins2 find v(code_eff2) at=150n
meas tran m_pins1 find v(code_eff1) at=150n
meas tran m_pins0 find v(code_eff0) at=150n
meas tran m_final3 find v(code_eff3) at=190n
meas tran m_final2 find v(code_eff2) at=190n
meas tran m_final1 find v(code_eff1) at=190n
meas tran m_final0 find v(code_eff0) at=190n

* Figures in code units and cycles
let code_trial1 = (8 * m_code3_t1 + 4 * m_code2_t1 + 2 * m_code1_t1 + m_code0_t1) / m_supply
let code_trial2 = (8 * m_code3_t2 + 4 * m_code2_t2 + 2 * m_code1_t2 + m_code0_t2) / m_supply
let code_trial3 = (8 * m_code3_t3 + 4 * m_code2_t3 + 2 * m_code1_t3 + m_code0_t3) / m_supply
let code_trial4 = (8 * m_code3_t4 + 4 * m_code2_t4 + 2 * m_code1_t4 + m_code0_t4) / m_supply
let code_trial5 = (8 * m_code3_t5 + 4 * m_code2_t5 + 2 * m_code1_t5 + m_code0_t5) / m_supply
let req_trial1 = m_req_t1 / m_supply
let req_trial2 = m_req_t2 / m_supply
let req_trial3 = m_req_t3 / m_supply
let req_trial4 = m_req_t4 / m_supply
let req_trial5 = m_req_t5 / m_supply
let req_gap = m_req_gap / m_supply
let busy_cal = m_busy_cal / m_supply
let cal_cycles = floor((m_done_at - 25n) / 10n)
let busy_end = m_busy_end / m_supply
let done_end = m_done_end / m_supply
let fail_end = m_fail_end / m_supply
let cal_code = (8 * m_cal3 + 4 * m_cal2 + 2 * m_cal1 + m_cal0) / m_supply
let code_pins = (8 * m_pins3 + 4 * m_pins2 + 2 * m_pins1 + m_pins0) / m_supply
let code_final = (8 * m_final3 + 4 * m_final2 + 2 * m_final1 + m_final0) / m_supply
print code_trial1 code_trial2 code_trial3 code_trial4 code_trial5
print req_trial1 req_trial2 req_trial3 req_trial4 req_trial5 req_gap busy_cal
print cal_cycles busy_end done_end fail_end cal_code code_pins code_final
quit
.endc

.end
