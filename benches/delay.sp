delay line code sweep

vdd vdd 0 {vdd}

* input buffer
vsource source 0 pwl(0 0 1n 0 1.06n {vdd} 6n {vdd} 6.06n 0)
rsource source drive 1k
xbp1 mid drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 mid drive 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 in mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn2 in mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* one line per code, bits tied through 1k as from a logic output
xline0 in out0 lo0 lo0 lo0 lo0 vdd 0 delay_line
cout0 out0 0 20f
rhi0 hi0 vdd 1k
rlo0 lo0 0 1k
xline1 in out1 hi1 lo1 lo1 lo1 vdd 0 delay_line
cout1 out1 0 20f
rhi1 hi1 vdd 1k
rlo1 lo1 0 1k
xline2 in out2 lo2 hi2 lo2 lo2 vdd 0 delay_line
cout2 out2 0 20f
rhi2 hi2 vdd 1k
rlo2 lo2 0 1k
xline3 in out3 hi3 hi3 lo3 lo3 vdd 0 delay_line
cout3 out3 0 20f
rhi3 hi3 vdd 1k
rlo3 lo3 0 1k
xline4 in out4 lo4 lo4 hi4 lo4 vdd 0 delay_line
cout4 out4 0 20f
rhi4 hi4 vdd 1k
rlo4 lo4 0 1k
xline5 in out5 hi5 lo5 hi5 lo5 vdd 0 delay_line
cout5 out5 0 20f
rhi5 hi5 vdd 1k
rlo5 lo5 0 1k
xline6 in out6 lo6 hi6 hi6 lo6 vdd 0 delay_line
cout6 out6 0 20f
rhi6 hi6 vdd 1k
rlo6 lo6 0 1k
xline7 in out7 hi7 hi7 hi7 lo7 vdd 0 delay_line
cout7 out7 0 20f
rhi7 hi7 vdd 1k
rlo7 lo7 0 1k
xline8 in out8 lo8 lo8 lo8 hi8 vdd 0 delay_line
cout8 out8 0 20f
rhi8 hi8 vdd 1k
rlo8 lo8 0 1k
xline9 in out9 hi9 lo9 lo9 hi9 vdd 0 delay_line
cout9 out9 0 20f
rhi9 hi9 vdd 1k
rlo9 lo9 0 1k
xline10 in out10 lo10 hi10 lo10 hi10 vdd 0 delay_line
cout10 out10 0 20f
rhi10 hi10 vdd 1k
rlo10 lo10 0 1k
xline11 in out11 hi11 hi11 lo11 hi11 vdd 0 delay_line
cout11 out11 0 20f
rhi11 hi11 vdd 1k
rlo11 lo11 0 1k
xline12 in out12 lo12 lo12 hi12 hi12 vdd 0 delay_line
cout12 out12 0 20f
rhi12 hi12 vdd 1k
rlo12 lo12 0 1k
xline13 in out13 hi13 lo13 hi13 hi13 vdd 0 delay_line
cout13 out13 0 20f
rhi13 hi13 vdd 1k
rlo13 lo13 0 1k
xline14 in out14 lo14 hi14 hi14 hi14 vdd 0 delay_line
cout14 out14 0 20f
rhi14 hi14 vdd 1k
rlo14 lo14 0 1k
xline15 in out15 hi15 hi15 hi15 hi15 vdd 0 delay_line
cout15 out15 0 20f
rhi15 hi15 vdd 1k
rlo15 lo15 0 1k

.control
save in out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
tran 10p 10n
let supply = @vdd[dc]
let half = supply / 2

* measure every code
let delay0 = -1
meas tran delay0 trig v(in) val=$&half rise=1 targ v(out0) val=$&half rise=1
let delay1 = -1
meas tran delay1 trig v(in) val=$&half rise=1 targ v(out1) val=$&half rise=1
let delay2 = -1
meas tran delay2 trig v(in) val=$&half rise=1 targ v(out2) val=$&half rise=1
let delay3 = -1
meas tran delay3 trig v(in) val=$&half rise=1 targ v(out3) val=$&half rise=1
let delay4 = -1
meas tran delay4 trig v(in) val=$&half rise=1 targ v(out4) val=$&half rise=1
let delay5 = -1
meas tran delay5 trig v(in) val=$&half rise=1 targ v(out5) val=$&half rise=1
let delay6 = -1
meas tran delay6 trig v(in) val=$&half rise=1 targ v(out6) val=$&half rise=1
let delay7 = -1
meas tran delay7 trig v(in) val=$&half rise=1 targ v(out7) val=$&half rise=1
let delay8 = -1
meas tran delay8 trig v(in) val=$&half rise=1 targ v(out8) val=$&half rise=1
let delay9 = -1
meas tran delay9 trig v(in) val=$&half rise=1 targ v(out9) val=$&half rise=1
let delay10 = -1
meas tran delay10 trig v(in) val=$&half rise=1 targ v(out10) val=$&half rise=1
let delay11 = -1
meas tran delay11 trig v(in) val=$&half rise=1 targ v(out11) val=$&half rise=1
let delay12 = -1
meas tran delay12 trig v(in) val=$&half rise=1 targ v(out12) val=$&half rise=1
let delay13 = -1
meas tran delay13 trig v(in) val=$&half rise=1 targ v(out13) val=$&half rise=1
let delay14 = -1
meas tran delay14 trig v(in) val=$&half rise=1 targ v(out14) val=$&half rise=1
let delay15 = -1
meas tran delay15 trig v(in) val=$&half rise=1 targ v(out15) val=$&half rise=1
let reset = -1
meas tran reset trig v(in) val=$&half fall=1 targ v(out15) val=$&half fall=1

* stop on any failed measure
let failed = 0
if reset <= 0
  let failed = 1
end
if delay0 <= 0
  let failed = 1
end
if delay1 <= 0
  let failed = 1
end
if delay2 <= 0
  let failed = 1
end
if delay3 <= 0
  let failed = 1
end
if delay4 <= 0
  let failed = 1
end
if delay5 <= 0
  let failed = 1
end
if delay6 <= 0
  let failed = 1
end
if delay7 <= 0
  let failed = 1
end
if delay8 <= 0
  let failed = 1
end
if delay9 <= 0
  let failed = 1
end
if delay10 <= 0
  let failed = 1
end
if delay11 <= 0
  let failed = 1
end
if delay12 <= 0
  let failed = 1
end
if delay13 <= 0
  let failed = 1
end
if delay14 <= 0
  let failed = 1
end
if delay15 <= 0
  let failed = 1
end
if failed > 0
  echo "error: a delay measure failed"
  quit 1
end

* steps and order
let monotonic = 1
let step_max = 0
let step = delay1 / delay0 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay2 / delay1 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay3 / delay2 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay4 / delay3 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay5 / delay4 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay6 / delay5 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay7 / delay6 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay8 / delay7 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay9 / delay8 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay10 / delay9 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay11 / delay10 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay12 / delay11 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay13 / delay12 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay14 / delay13 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end
let step = delay15 / delay14 - 1
if step <= 0
  let monotonic = 0
end
if step > step_max
  let step_max = step
end

* report
let delay0_ns = delay0 * 1e9
echo "delay_code0_ns = $&delay0_ns"
let delay1_ns = delay1 * 1e9
echo "delay_code1_ns = $&delay1_ns"
let delay2_ns = delay2 * 1e9
echo "delay_code2_ns = $&delay2_ns"
let delay3_ns = delay3 * 1e9
echo "delay_code3_ns = $&delay3_ns"
let delay4_ns = delay4 * 1e9
echo "delay_code4_ns = $&delay4_ns"
let delay5_ns = delay5 * 1e9
echo "delay_code5_ns = $&delay5_ns"
let delay6_ns = delay6 * 1e9
echo "delay_code6_ns = $&delay6_ns"
let delay7_ns = delay7 * 1e9
echo "delay_code7_ns = $&delay7_ns"
let delay8_ns = delay8 * 1e9
echo "delay_code8_ns = $&delay8_ns"
let delay9_ns = delay9 * 1e9
echo "delay_code9_ns = $&delay9_ns"
let delay10_ns = delay10 * 1e9
echo "delay_code10_ns = $&delay10_ns"
let delay11_ns = delay11 * 1e9
echo "delay_code11_ns = $&delay11_ns"
let delay12_ns = delay12 * 1e9
echo "delay_code12_ns = $&delay12_ns"
let delay13_ns = delay13 * 1e9
echo "delay_code13_ns = $&delay13_ns"
let delay14_ns = delay14 * 1e9
echo "delay_code14_ns = $&delay14_ns"
let delay15_ns = delay15 * 1e9
echo "delay_code15_ns = $&delay15_ns"
let step_max_pct = step_max * 100
let reset_ns = reset * 1e9
echo "step_max_pct = $&step_max_pct"
echo "monotonic = $&monotonic"
echo "reset_ns = $&reset_ns"
.endc

.end
