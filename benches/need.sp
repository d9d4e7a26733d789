replica need with the wordline held high

vdd vdd 0 {vdd}

* wordline edge from a 1.26/0.63 driver, about 470 ps 10-90% at tt
vsource source 0 pwl(0 0 1n 0 1.05n {vdd})
xpn wb source 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp wb source vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn wl wb 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one row: 16 data cells and the replica cell at the far end
xc0 vdd vdd wl vdd 0 bitcell
xc1 vdd vdd wl vdd 0 bitcell
xc2 vdd vdd wl vdd 0 bitcell
xc3 vdd vdd wl vdd 0 bitcell
xc4 vdd vdd wl vdd 0 bitcell
xc5 vdd vdd wl vdd 0 bitcell
xc6 vdd vdd wl vdd 0 bitcell
xc7 vdd vdd wl vdd 0 bitcell
xc8 vdd vdd wl vdd 0 bitcell
xc9 vdd vdd wl vdd 0 bitcell
xc10 vdd vdd wl vdd 0 bitcell
xc11 vdd vdd wl vdd 0 bitcell
xc12 vdd vdd wl vdd 0 bitcell
xc13 vdd vdd wl vdd 0 bitcell
xc14 vdd vdd wl vdd 0 bitcell
xc15 vdd vdd wl vdd 0 bitcell
xr0 rbl rblb wl vdd 0 replica_cell
cwire wl 0 {17 * 0.31f}

* the rest of the replica column
xr1 rbl rblb 0 vdd 0 replica_cell
xr2 rbl rblb 0 vdd 0 replica_cell
xr3 rbl rblb 0 vdd 0 replica_cell
xr4 rbl rblb 0 vdd 0 replica_cell
xr5 rbl rblb 0 vdd 0 replica_cell
xr6 rbl rblb 0 vdd 0 replica_cell
xr7 rbl rblb 0 vdd 0 replica_cell
xr8 rbl rblb 0 vdd 0 replica_cell
xr9 rbl rblb 0 vdd 0 replica_cell
xr10 rbl rblb 0 vdd 0 replica_cell
xr11 rbl rblb 0 vdd 0 replica_cell
xr12 rbl rblb 0 vdd 0 replica_cell
xr13 rbl rblb 0 vdd 0 replica_cell
xr14 rbl rblb 0 vdd 0 replica_cell
xr15 rbl rblb 0 vdd 0 replica_cell
xl0 rbl rblb 0 vdd 0 replica_cell
xl1 rbl rblb 0 vdd 0 replica_cell
xl2 rbl rblb 0 vdd 0 replica_cell
xl3 rbl rblb 0 vdd 0 replica_cell
xl4 rbl rblb 0 vdd 0 replica_cell
xl5 rbl rblb 0 vdd 0 replica_cell
xl6 rbl rblb 0 vdd 0 replica_cell
xl7 rbl rblb 0 vdd 0 replica_cell
xl8 rbl rblb 0 vdd 0 replica_cell
xl9 rbl rblb 0 vdd 0 replica_cell
xl10 rbl rblb 0 vdd 0 replica_cell
xl11 rbl rblb 0 vdd 0 replica_cell
xl12 rbl rblb 0 vdd 0 replica_cell
xl13 rbl rblb 0 vdd 0 replica_cell
xl14 rbl rblb 0 vdd 0 replica_cell
xl15 rbl rblb 0 vdd 0 replica_cell
xl16 rbl rblb 0 vdd 0 replica_cell
xl17 rbl rblb 0 vdd 0 replica_cell
xl18 rbl rblb 0 vdd 0 replica_cell
xl19 rbl rblb 0 vdd 0 replica_cell
xl20 rbl rblb 0 vdd 0 replica_cell
xl21 rbl rblb 0 vdd 0 replica_cell
xl22 rbl rblb 0 vdd 0 replica_cell
xl23 rbl rblb 0 vdd 0 replica_cell
xl24 rbl rblb 0 vdd 0 replica_cell
xl25 rbl rblb 0 vdd 0 replica_cell
xl26 rbl rblb 0 vdd 0 replica_cell
xl27 rbl rblb 0 vdd 0 replica_cell
xl28 rbl rblb 0 vdd 0 replica_cell
xl29 rbl rblb 0 vdd 0 replica_cell
xl30 rbl rblb 0 vdd 0 replica_cell
xl31 rbl rblb 0 vdd 0 replica_cell
crbl rbl 0 10.56f
crblb rblb 0 10.56f

* replica amplifier, idle, and the precharge devices, off
xamp rblb rbl 0 resolved vdd 0 sense_amp
xpre0 rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre1 rblb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bitlines start precharged, data cells hold 0
.ic v(rbl)={vdd} v(rblb)={vdd}
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

.control
save wl rbl
tran 2p 3n
let half = @vdd[dc] / 2
let trip = @vdd[dc] - 0.15
let need = -1
meas tran need trig v(wl) val=$&half rise=1 targ v(rbl) val=$&trip fall=1
if need <= 0
  echo "error: rbl never fell 150 mV"
  quit 1
end
let need_ps = need * 1e12
let rise = -1
let low = @vdd[dc] * 0.1
let high = @vdd[dc] * 0.9
meas tran rise trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
let wordline_rise_ps = rise * 1e12
echo "wordline_rise_ps = $&wordline_rise_ps"
echo "need_ps = $&need_ps"
.endc

.end
