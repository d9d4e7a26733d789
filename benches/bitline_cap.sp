bitline capacitance of the drawn array
* Each measured line is held at the supply, stepped down by 0.2 V in its
* own window while every other line stays at the supply, and its charge is
* integrated. The wordlines are low, as between accesses.

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0
+ bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb vdd_array vss
+ array

vsupply vdd_array 0 {vdd}
vground vss 0 0

* wordlines low
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

* bitlines at the supply, four of them stepped in turn
vbl0 bl0 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd - 0.2})
vbl1 bl1 0 {vdd}
vbl2 bl2 0 {vdd}
vbl3 bl3 0 {vdd}
vbl4 bl4 0 {vdd}
vbl5 bl5 0 {vdd}
vbl6 bl6 0 {vdd}
vbl7 bl7 0 {vdd}
vbl8 bl8 0 {vdd}
vbl9 bl9 0 {vdd}
vbl10 bl10 0 {vdd}
vbl11 bl11 0 {vdd}
vbl12 bl12 0 {vdd}
vbl13 bl13 0 {vdd}
vbl14 bl14 0 {vdd}
vbl15 bl15 0 pwl(0 {vdd} 4n {vdd} 4.1n {vdd - 0.2})
vblb0 blb0 0 {vdd}
vblb1 blb1 0 {vdd}
vblb2 blb2 0 {vdd}
vblb3 blb3 0 {vdd}
vblb4 blb4 0 {vdd}
vblb5 blb5 0 {vdd}
vblb6 blb6 0 {vdd}
vblb7 blb7 0 {vdd}
vblb8 blb8 0 {vdd}
vblb9 blb9 0 {vdd}
vblb10 blb10 0 {vdd}
vblb11 blb11 0 {vdd}
vblb12 blb12 0 {vdd}
vblb13 blb13 0 {vdd}
vblb14 blb14 0 {vdd}
vblb15 blb15 0 {vdd}
vrbl rbl 0 pwl(0 {vdd} 7n {vdd} 7.1n {vdd - 0.2})
vrblb rblb 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd - 0.2})

.tran 10p 12n

* charge drawn by each step, in fF per 0.2 V
.meas tran q_bl0 integ i(vbl0) from=0.5n to=2.5n
.meas tran q_bl15 integ i(vbl15) from=3.5n to=5.5n
.meas tran q_rbl integ i(vrbl) from=6.5n to=8.5n
.meas tran q_rblb integ i(vrblb) from=9.5n to=11.5n

* charge that the rbl step draws through blb15, the coupling across the shield
.meas tran q_blb15_rbl integ i(vblb15) from=6.5n to=8.5n

.meas tran bl_ff param='abs(q_bl0) / 0.2 * 1e15'
.meas tran bl_far_ff param='abs(q_bl15) / 0.2 * 1e15'
.meas tran rbl_ff param='abs(q_rbl) / 0.2 * 1e15'
.meas tran rblb_ff param='abs(q_rblb) / 0.2 * 1e15'
.meas tran rbl_ratio param='rbl_ff / bl_ff'
.meas tran rbl_blb15_ff param='abs(q_blb15_rbl) / 0.2 * 1e15'
.meas tran rblb_rbl_pct param='abs(rblb_ff - rbl_ff) / rbl_ff * 100'
.end
