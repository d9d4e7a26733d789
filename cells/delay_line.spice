* delay_line

.subckt delay_line in out c0 c1 c2 c3 vdd vss

* input inverter
xi1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset edge only
xi1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the first starved stage hard

* first starved stage, pull-up current
* Each starved stage moves both factors of its delay with the code. The
* pull-up current falls and the varactor load rises, so the delay goes as
* their ratio. Current steering alone gives steps from 2% at code 0 to over
* 10% at code 15 for the range needed, and the product keeps every step
* under 10% at every corner.
xaf pa1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=9.66 l=8 ad=2.8 as=2.8 pd=20.9 ps=20.9 $ 23 units, sets the code-15 current and so the size of the last step
xa0 pa1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit, narrowest the rules allow
xa1 pa1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two units
xa2 pa1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four units
xa3 pa1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=8 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ eight units
xap n2 n1 pa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ several times the bank's conductance, so the bank sets the current
xan n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ discharges the full varactor load well inside the reset time

* first starved stage, load
* The varactors draw their channel charge from the code lines, so every code
* bit must come from a driven logic output.
xaff vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 3.5 units, with the gate and wiring load it sets the size of the first steps at ff_hot
xav0 c0 n2 c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit varactor, inverted while c0 is high
xav1 c1 n2 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two units
xav2 c2 n2 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four units
xav3 c3 n2 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.8 units, because the unit's fringe makes a full eight overweight at the 7 to 8 carry

* middle inverter
xi2p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset edge only
xi2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ timed falling edge

* second starved stage, pull-up current
xbf pb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=9.66 l=8 ad=2.8 as=2.8 pd=20.9 ps=20.9 $ same bank as the first stage
xb0 pb1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit
xb1 pb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two units
xb2 pb1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four units
xb3 pb1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=8 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ eight units
xbp n4 n3 pb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the first stage
xbn n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the first stage

* second starved stage, load
xbff vdd n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the first stage
xbv0 c0 n4 c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the first stage
xbv1 c1 n4 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the first stage
xbv2 c2 n4 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the first stage
xbv3 c3 n4 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the first stage

* output buffer
xo1p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset edge only
xo1n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares up the slow starved ramp
xo2p out n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp timed edge into the 20 fF one-shot
xo2n out n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets out into 20 fF

.ends delay_line
