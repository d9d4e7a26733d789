* write wordline timer
.subckt write_delay start fire vdd vss

* input buffer
xbn start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so start carries one small gate for this line
xbp start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
xgn gate start_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the stacks on the falling edge
xgp gate start_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises the access gate and the precharge gate in well under 50 ps

* precharge
xpre x gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the 75 fF load within 0.8 ns at ss_cold

* read stack copy
* One stack on a quarter of the load gives the window of four on all of it
* for a quarter of the charge, because every write swings this node.
xa0 x gate m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ bitcell access device
xd0 m0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ bitcell pull-down

* load
xv0 vss x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ grounded varactor like the read line's units, 1.5 long for a window near twice the farthest cell's flip at ss_cold and fs_cold

* sense inverter
xsp fire x vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 times the nfet, so it trips near half the supply
xsn fire x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the timing block's fire_w inverter

.ends write_delay
