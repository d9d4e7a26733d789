model cells: read current of a data cell and of a replica cell
* Each cell reads with its wordline and bitlines at the supply, the data
* cell holding a 0 on its bl side, as at the start of a read. The bench
* takes the current out of each bl source after 0.5 ns.

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
vrbl rbl 0 {vdd}
vrblb rblb 0 {vdd-0.15}
xreplica rbl rblb wl vdd 0 replica_cell
.end
