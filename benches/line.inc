* read delay line between copies of its start gate and its load
* The line starts 16 times, 3 ns apart, with the code one higher each time.
* Its start comes from a copy of the timing block's start_rd NOR and its
* output drives a copy of the fire_r inverter, loaded by the gates that
* fire_rb drives in the timing block.

vdd vdd 0 {vdd}

* start: st5 falls for 1.5 ns every 3 ns, through the source resistance of its buffer
vst5 st5_src 0 pulse({vdd} 0 0.5n 0.1n 0.1n 1.4n 3n)
rst5 st5_src st5 1k

* code pins through the calibration logic's 2 kOhm, stepped while st5 is high
vcode0 code0_src 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.9n 6n)
rcode0 code0_src code0 2k
vcode1 code1_src 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 5.9n 12n)
rcode1 code1_src code1 2k
vcode2 code2_src 0 pulse(0 {vdd} 11.5n 0.1n 0.1n 11.9n 24n)
rcode2 code2_src code2 2k
vcode3 code3_src 0 pulse(0 {vdd} 23.5n 0.1n 0.1n 23.9n 48n)
rcode3 code3_src code3 2k

* start_rd NOR, as xsr0 to xsr3 in timing, with its read input low
xsr0 start_rd st5 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as xsr0
xsr1 start_rd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as xsr1, its gate rdn low in reads
xsr2 sr0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsr2
xsr3 start_rd st5 sr0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsr3

xline start_rd fire_r code0 code1 code2 code3 vdd 0 delay_line

* fire_r inverter, as xfr0 and xfr1 in timing
xfr0 fire_rb fire_r 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xfr0
xfr1 fire_rb fire_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xfr1

* gates on fire_rb: the wlen NAND's read devices and the sense logic's first stages
xgn1 0 fire_rb 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xwl1, channel near ground
xgp1 vdd fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xwl4, channel near the supply
xgn2 0 fire_rb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfs2
xgp2 vdd fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfs3
xgn3 0 fire_rb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfd2
xgp3 vdd fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfd3
