model replica: replica amplifier offset and decision on rbl and rblb
* rblb and rbl float behind 100 kOhm on the replica column's capacitance,
* so the kickback is common mode as in the macro. resolved starts low,
* as the macro's is before a resolving trial. The bench sets rbl and rblb
* before each run, and defines sae_ramp.

vdd vdd 0 {vdd}
vrblb rblb_src 0 {vdd-0.15}
vrbl rbl_src 0 {vdd-0.15}
rrblb rblb_src rblb 100k
rrbl rbl_src rbl 100k
crblb rblb 0 47.19f $ the drawn array's rblb at tt, 48 replica cells and strap (cells/gen_array.py)
crbl rbl 0 47.92f $ the drawn array's rbl at tt, likewise
vsae sae_src 0 pwl(0 0 0.1n 0 {1e-10+sae_ramp} {vdd})
rsae sae_src sae 100
xra rblb rbl sae resolved vdd 0 replica_amp
cresolved resolved 0 2f $ the FSM's input bridge and wire
.ic v(resolved)=0 v(xra.ob)={vdd}
.end
