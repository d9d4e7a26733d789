delay: read line over every code in place, far-cell wordline pulse, write window
.include $ROOT/cells/array_replica.spice

* One write, then a read of word 0 at each code from 0 to 15, one a cycle.
* The read path is the macro's own (timing, decoder, row 0 and the replica
* column, both delay lines, the amplifiers on sae), with the code pins
* driven through 2 kOhm as from the calibration logic.

vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd-0.15}
rref vref_src vref 2k
cref vref 0 2p

* clock, access and code inputs through a real source impedance
vclk clk_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 300
vce ce 0 {vdd}
vwe we_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
rwe we_src we 1k
vcode0 code_drive0 0 pulse(0 {vdd} 17n 0.1n 0.1n 9.9n 20n)
rcode0 code_drive0 code0 2k
vcode1 code_drive1 0 pulse(0 {vdd} 27n 0.1n 0.1n 19.9n 40n)
rcode1 code_drive1 code1 2k
vcode2 code_drive2 0 pulse(0 {vdd} 47n 0.1n 0.1n 39.9n 80n)
rcode2 code_drive2 code2 2k
vcode3 code_drive3 0 pulse(0 {vdd} 87n 0.1n 0.1n 79.9n 160n)
rcode3 code_drive3 code3 2k

* read path
xtiming clk ce we 0 0 fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd vdd 0 timing
xdecoder clk_buf 0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder
xdelay_read start_rd fire_r code0 code1 code2 code3 vdd 0 delay_line
xdelay_write start_wr fire_w vdd 0 write_delay
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb vdd 0 array
xsa_replica rblb rbl sae resolved vdd 0 replica_amp
xdin0 clk_buf din0 d0 db0 vdd 0 dff
xcol0 d0 db0 bl0 blb0 pre_b wr_en vdd 0 column
xsa0 bl0 blb0 sae dout0 vdd 0 sense_amp
cdout0 dout0 0 10f
vdin0 din0 0 {vdd*0}
xdin1 clk_buf din1 d1 db1 vdd 0 dff
xcol1 d1 db1 bl1 blb1 pre_b wr_en vdd 0 column
xsa1 bl1 blb1 sae dout1 vdd 0 sense_amp
cdout1 dout1 0 10f
vdin1 din1 0 {vdd*1}
xdin2 clk_buf din2 d2 db2 vdd 0 dff
xcol2 d2 db2 bl2 blb2 pre_b wr_en vdd 0 column
xsa2 bl2 blb2 sae dout2 vdd 0 sense_amp
cdout2 dout2 0 10f
vdin2 din2 0 {vdd*0}
xdin3 clk_buf din3 d3 db3 vdd 0 dff
xcol3 d3 db3 bl3 blb3 pre_b wr_en vdd 0 column
xsa3 bl3 blb3 sae dout3 vdd 0 sense_amp
cdout3 dout3 0 10f
vdin3 din3 0 {vdd*1}
xdin4 clk_buf din4 d4 db4 vdd 0 dff
xcol4 d4 db4 bl4 blb4 pre_b wr_en vdd 0 column
xsa4 bl4 blb4 sae dout4 vdd 0 sense_amp
cdout4 dout4 0 10f
vdin4 din4 0 {vdd*0}
xdin5 clk_buf din5 d5 db5 vdd 0 dff
xcol5 d5 db5 bl5 blb5 pre_b wr_en vdd 0 column
xsa5 bl5 blb5 sae dout5 vdd 0 sense_amp
cdout5 dout5 0 10f
vdin5 din5 0 {vdd*1}
xdin6 clk_buf din6 d6 db6 vdd 0 dff
xcol6 d6 db6 bl6 blb6 pre_b wr_en vdd 0 column
xsa6 bl6 blb6 sae dout6 vdd 0 sense_amp
cdout6 dout6 0 10f
vdin6 din6 0 {vdd*0}
xdin7 clk_buf din7 d7 db7 vdd 0 dff
xcol7 d7 db7 bl7 blb7 pre_b wr_en vdd 0 column
xsa7 bl7 blb7 sae dout7 vdd 0 sense_amp
cdout7 dout7 0 10f
vdin7 din7 0 {vdd*1}
xdin8 clk_buf din8 d8 db8 vdd 0 dff
xcol8 d8 db8 bl8 blb8 pre_b wr_en vdd 0 column
xsa8 bl8 blb8 sae dout8 vdd 0 sense_amp
cdout8 dout8 0 10f
vdin8 din8 0 {vdd*0}
xdin9 clk_buf din9 d9 db9 vdd 0 dff
xcol9 d9 db9 bl9 blb9 pre_b wr_en vdd 0 column
xsa9 bl9 blb9 sae dout9 vdd 0 sense_amp
cdout9 dout9 0 10f
vdin9 din9 0 {vdd*1}
xdin10 clk_buf din10 d10 db10 vdd 0 dff
xcol10 d10 db10 bl10 blb10 pre_b wr_en vdd 0 column
xsa10 bl10 blb10 sae dout10 vdd 0 sense_amp
cdout10 dout10 0 10f
vdin10 din10 0 {vdd*0}
xdin11 clk_buf din11 d11 db11 vdd 0 dff
xcol11 d11 db11 bl11 blb11 pre_b wr_en vdd 0 column
xsa11 bl11 blb11 sae dout11 vdd 0 sense_amp
cdout11 dout11 0 10f
vdin11 din11 0 {vdd*1}
xdin12 clk_buf din12 d12 db12 vdd 0 dff
xcol12 d12 db12 bl12 blb12 pre_b wr_en vdd 0 column
xsa12 bl12 blb12 sae dout12 vdd 0 sense_amp
cdout12 dout12 0 10f
vdin12 din12 0 {vdd*0}
xdin13 clk_buf din13 d13 db13 vdd 0 dff
xcol13 d13 db13 bl13 blb13 pre_b wr_en vdd 0 column
xsa13 bl13 blb13 sae dout13 vdd 0 sense_amp
cdout13 dout13 0 10f
vdin13 din13 0 {vdd*1}
xdin14 clk_buf din14 d14 db14 vdd 0 dff
xcol14 d14 db14 bl14 blb14 pre_b wr_en vdd 0 column
xsa14 bl14 blb14 sae dout14 vdd 0 sense_amp
cdout14 dout14 0 10f
vdin14 din14 0 {vdd*0}
xdin15 clk_buf din15 d15 db15 vdd 0 dff
xcol15 d15 db15 bl15 blb15 pre_b wr_en vdd 0 column
xsa15 bl15 blb15 sae dout15 vdd 0 sense_amp
cdout15 dout15 0 10f
vdin15 din15 0 {vdd*1}

* wire across the columns and along the decoder, as in the macro
cw_clk_buf clk_buf 0 6f
cw_pre_b pre_b 0 6f
cw_wr_en wr_en 0 6f
cw_sae sae 0 6f
cw_wlen wlen 0 4f

* KLU, because the sparse default took half as long again on the macro
.options klu

.control
save clk start_rd fire_r wl0 sae rbl rblb resolved
tran 10p 172n
let supply = @vdd[dc]
let half = supply / 2
let tenth = supply / 10
let failed = 0

* write window, the first wordline pulse
meas tran write_rise when v(wl0)=$&half rise=1
meas tran write_fall when v(wl0)=$&half fall=1
let write_window_ns = (write_fall - write_rise) * 1e9

* every read: line delay, far-cell pulse, hold-off, replica differential
let line = vector(16)
let pulse = vector(16)
let holdoff = vector(16)
let replica = vector(16)
let i = 0
while i < 16
  let n = i + 1
  let m = i + 2
  meas tran start_at when v(start_rd)=$&half rise=$&n
  meas tran fire_at when v(fire_r)=$&half rise=$&n
  meas tran rise_at when v(wl0)=$&half rise=$&m
  meas tran fall_at when v(wl0)=$&half fall=$&m
  meas tran off_at when v(wl0)=$&tenth fall=$&m
  meas tran sae_at when v(sae)=$&half rise=$&n
  meas tran rbl_at find v(rbl) at=$&sae_at
  meas tran rblb_at find v(rblb) at=$&sae_at
  let line[i] = fire_at - start_at
  let pulse[i] = fall_at - rise_at
  let holdoff[i] = sae_at - off_at
  let replica[i] = rblb_at - rbl_at
  if pulse[i] <= 0
    let failed = 1
  end
  let i = i + 1
end
if failed > 0
  echo "error: a read had no wordline pulse"
  quit 1
end

* steps against the code-5 pulse, and order
let nominal = pulse[5]
let monotonic = 1
let step_max = 0
let i = 1
while i < 16
  let step = (pulse[i] - pulse[i - 1]) / nominal
  if step <= 0
    let monotonic = 0
  end
  if step > step_max
    let step_max = step
  end
  let i = i + 1
end

* report
let i = 0
while i < 16
  set k = "$&i"
  let value = line[i] * 1e9
  echo "line_code{$k}_ns = $&value"
  let value = pulse[i] * 1e9
  echo "pulse_code{$k}_ns = $&value"
  let value = replica[i] * 1e3
  echo "replica_code{$k}_mv = $&value"
  let i = i + 1
end
let pulse0_ns = pulse[0] * 1e9
let pulse15_ns = pulse[15] * 1e9
let range_low = pulse[0] / nominal
let range_high = pulse[15] / nominal
let step_max_pct = step_max * 100
let holdoff_min_ns = vecmin(holdoff) * 1e9
let residue_max_ns = vecmax(pulse - line) * 1e9
let residue_min_ns = vecmin(pulse - line) * 1e9
echo "pulse0_ns = $&pulse0_ns"
echo "pulse15_ns = $&pulse15_ns"
echo "range_low = $&range_low"
echo "range_high = $&range_high"
echo "step_max_pct = $&step_max_pct"
echo "monotonic = $&monotonic"
echo "holdoff_min_ns = $&holdoff_min_ns"
echo "residue_min_ns = $&residue_min_ns"
echo "residue_max_ns = $&residue_max_ns"
echo "write_window_ns = $&write_window_ns"
.endc

.end
