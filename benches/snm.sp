read SNM butterfly of one bitcell
* Two copies of the cell in read condition (bitlines and wordline at vdd).
* Each copy has one storage node forced by a swept source, so the other
* node traces one half-cell's transfer curve with its access device on.

xleft bl_l blb_l wl_l vdd_cell 0 bitcell
xright bl_r blb_r wl_r vdd_cell 0 bitcell

* supplies and read bias through small source resistances
vsupply vdd_cell 0 {vdd}
rbl_l bl_l vdd_cell 50
rblb_l blb_l vdd_cell 50
rwl_l wl_l vdd_cell 50
rbl_r bl_r vdd_cell 50
rblb_r blb_r vdd_cell 50
rwl_r wl_r vdd_cell 50

* forcing sources on one storage node of each copy
vforce_q xleft.q 0 0
vforce_qb xright.qb 0 0

.control
let supply = @vsupply[dc]
let step = supply / 200
dc vforce_q 0 $&supply $&step
wrdata curve_qb_vs_q.txt v(xleft.qb)
dc vforce_qb 0 $&supply $&step
wrdata curve_q_vs_qb.txt v(xright.q)
echo "supply_v = $&supply"
.endc
.end
