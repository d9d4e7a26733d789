* 6T bitcell
.subckt bitcell bl blb wl vdd vss
* pull-down 1.0/0.15, far stronger than the long access device, for read SNM at sf_hot
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* pull-up 0.42/0.80, as long as the access device so the write wins at fs_cold, and low leakage
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
* access 0.42/0.80, long to hold the read current near 60 uA at tt so the
* bitline develops over a few delay-line steps, and about 30 mV threshold sigma
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends bitcell
