* bitcell as a netlister writes it: devices renumbered, drain and source of the access devices swapped
.subckt bitcell bl blb wl vdd vss
xm1 qb wl blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xm2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.4 ps=1.4
xm3 vss q qb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.16 as=0.16 pd=1.7 ps=1.7
xm4 q wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ wider than xm1, w=9 in this comment must be ignored
xm5 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.4 ps=1.4
xm6 q qb vss vss sky130_fd_pr__nfet_01v8
+ w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends bitcell
