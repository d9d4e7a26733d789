model amplifier: data amplifier decision and output into 10 fF, both edges
* Copy r reads its inp high and drives out from low to high, copy f the
* reverse. Each input floats on its bitline behind 100 kOhm, so the
* kickback acts as on a frozen bitline, and the column hangs on both as in
* the macro, precharge and write driver off. The bench sets the discharged
* input's level before each run, and defines sae_ramp, the sae edge
* that the path deck measured.

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd-0.1}

* copy r: inp at the precharge level
rinp_r high inp_r 100k
rinn_r low inn_r 100k
cinp_r inp_r 0 13.6f $ the drawn array's bl0 at tt, 16 cells and wire (cells/gen_array.py)
cinn_r inn_r 0 13.6f $ as cinp_r
xcol_r 0 0 inp_r inn_r vdd 0 vdd 0 column
vsae_r sae_src_r 0 pwl(0 0 0.1n 0 {1e-10+sae_ramp} {vdd})
rsae_r sae_src_r sae_r 100
xsa_r inp_r inn_r sae_r out_r vdd 0 sense_amp
cout_r out_r 0 10f

* copy f: inn at the precharge level
rinp_f low inp_f 100k
rinn_f high inn_f 100k
cinp_f inp_f 0 13.6f $ as cinp_r
cinn_f inn_f 0 13.6f $ as cinp_r
xcol_f 0 0 inp_f inn_f vdd 0 vdd 0 column
vsae_f sae_src_f 0 pwl(0 0 0.1n 0 {1e-10+sae_ramp} {vdd})
rsae_f sae_src_f sae_f 100
xsa_f inp_f inn_f sae_f out_f vdd 0 sense_amp
cout_f out_f 0 10f

* each output held at the opposite of its decision by its keeper
.ic v(out_r)=0 v(xsa_r.ob)={vdd} v(out_f)={vdd} v(xsa_f.ob)=0
.end
