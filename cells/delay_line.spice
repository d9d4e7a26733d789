* read delay line
.subckt delay_line start fire c0 c1 c2 c3 vdd vss

* precharge
xpre x start vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores code 15's load within 0.6 ns at ss_cold

* read stack copies
* The pull-downs, not the access devices, are switched by start, because that
* halves the gate load on start and so shortens code 0. The access devices,
* gates at the supply, still set the current as in a reading cell.
xm m start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the stack node at vdd between accesses, so the delay has no memory of the last access
xa0 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ bitcell access device, gate at the supply
xd0 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ bitcell pull-down
xa1 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0; eight copies average the access mismatch
xd1 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa2 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd2 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa3 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd3 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa4 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd4 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa5 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd5 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa6 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd6 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0
xa7 x vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ same as xa0
xd7 m start vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ same as xd0

* code loads
* A unit is a varactor whose channel its own switch grounds while the bit is
* set. A clear bit leaves the channel at vdd, where the gate still carries
* its depletion charge, about a fifth of a set unit. Units and their switches
* are repeated, never widened, so the bits match.
xk0 y0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties a cleared unit's channel within 1 ns at ss_cold
xs0 y0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit switch, about 20 mV of bounce at ss_cold, alike on every bit
xv0 y0 x y0 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ unit varactor, about 7.6 fF, one step of about 6% of the calibrated pulse in place
xk1 y1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2 times xk0
xs1a y1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs1b y1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xv1a y1 x y1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv1b y1 x y1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xk2 y2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4 times xk0
xs2a y2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs2b y2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs2c y2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs2d y2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xv2a y2 x y2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv2b y2 x y2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv2c y2 x y2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv2d y2 x y2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xk3 y3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 8 times xk0
xs3a y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3b y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3c y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3d y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3e y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3f y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3g y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xs3h y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0
xv3a y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3b y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3c y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3d y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3e y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3f y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3g y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0
xv3h y3 x y3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=1.0 ad=0.275 as=0.275 pd=2.48 ps=2.48 $ same as xv0

* fixed load
* It lengthens code 0 by about one step, because with none the largest step
* in place grew to 8.0% of the code-5 pulse at tt (7.1% with this one). Two
* steps left code 0 only 14 mV short of resolving the replica at ss 1.98 V
* -40 C, where calibration ends lowest.
xfix vss x vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ grounded varactor, the unit's length at 0.8 of its width

* sense inverter
xsp fire x vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 times the nfet, so it trips near half the supply
xsn fire x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the timing block's fire_r inverter directly

.ends delay_line
