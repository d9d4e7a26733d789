* replica 6T cell
* The cell is the bitcell with qb tied to vdd, so it always reads a 0 on bl
* through the same access and pull-down devices as a data cell.  The blb
* access device keeps its gate at vss: it only loads the dummy bitline with
* the junction a data cell puts on blb, so rblb holds its reference charge.
.subckt replica_cell bl blb wl vdd vss
* pull-down 1.0/0.15, same as the bitcell
xpd0 q vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* idle pull-down 1.0/0.15 on the tied node, same gate load on q as a data cell
xpd1 vdd q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* pull-ups 0.42/0.80, same as the bitcell
xpu0 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
xpu1 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
* access 0.42/0.80, same as the bitcell
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
* dummy access 0.42/0.80, gate at vss, junction load only
xpg1 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends replica_cell
