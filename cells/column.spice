* bitline column: precharge-equalize and write driver
.subckt column d db bl blb pre_b wr_en vdd_array vss

* write driver
xwd0 bl wr_en wn0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0 um stacks pull a 30 fF bitline to ground in about 0.2 ns
xwd1 wn0 db vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xwd0
xwd2 blb wr_en wn1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors xwd0
xwd3 wn1 d vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors xwd1

* precharge and equalize on vdd_array
xpc0 bl pre_b vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores a written bitline well inside 3 ns
xpc1 blb pre_b vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirrors xpc0
xpc2 bl pre_b blb vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equalizer, only evens out the residue the two precharge devices leave
.ends column
