column periphery: full-swing write of bl, then bitline restore

vdd vdd_array 0 {vdd}

* bitline loads, 16 cells and their wire taken as 30 fF each
cbl bl 0 30f
cblb blb 0 30f

* control from gates of about 1 kOhm, 60 ps edges
* pre_b rises at 1 ns, wr_en is high from 1.2 ns to 4.2 ns with db high, pre_b falls at 4.4 ns
vpre pre_source 0 pwl(0 0 1n 0 1.06n {vdd} 4.4n {vdd} 4.46n 0)
vwr wr_source 0 pwl(0 0 1.2n 0 1.26n {vdd} 4.2n {vdd} 4.26n 0)
vdb db_source 0 {vdd}
vd d_source 0 0
rpre pre_source pre_b 1k
rwr wr_source wr_en 1k
rdb db_source db 1k
rd d_source d 1k

xcolumn d db bl blb pre_b wr_en vdd_array 0 column

.control
save bl blb pre_b wr_en
tran 2p 10n
let supply = @vdd[dc]
let half = supply / 2
let near = supply - 0.01
let low = supply / 10

* measure the write and the restore
let pulldown = -1
let restore = -1
let bl_written = -1
let blb_written = -1
meas tran pulldown trig v(wr_en) val=$&half rise=1 targ v(bl) val=$&low fall=1
meas tran bl_written find v(bl) at=4.2n
meas tran blb_written find v(blb) at=4.2n
meas tran restore trig v(pre_b) val=$&half fall=1 td=4n targ v(bl) val=$&near rise=1 td=4.4n

* stop on any failed measure
if pulldown <= 0 | restore <= 0 | bl_written < -0.5 | blb_written < -0.5
  echo "error: a column measure failed"
  quit 1
end

* refuse a write that did not reach full swing
if bl_written > 0.05 | blb_written < near
  echo "error: the write did not reach full swing"
  quit 1
end

let pulldown_ns = pulldown * 1e9
let restore_ns = restore * 1e9
echo "pulldown_ns = $&pulldown_ns"
echo "restore_ns = $&restore_ns"
.endc

.end
