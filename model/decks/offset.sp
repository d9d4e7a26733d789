model offset: data amplifier decisions for its offset and each device's share
* The operating point with sae low is the amplifier's reset, so each run
* starts from a full reset and one decision is enough. The inputs float on
* their bitlines behind 100 kOhm as in the decision deck. The bench sets
* both input levels and each device's threshold shift before each run, and
* defines sae_ramp.

vdd vdd 0 {vdd}
vinp inp_src 0 {vdd}
vinn inn_src 0 {vdd}
rinp inp_src inp 100k
rinn inn_src inn 100k
cinp inp 0 13.6f $ the drawn array's bl0 at tt, 16 cells and wire (cells/gen_array.py)
cinn inn 0 13.6f $ as cinp
xcol 0 0 inp inn vdd 0 vdd 0 column
vsae sae_src 0 pwl(0 0 0.1n 0 {1e-10+sae_ramp} {vdd})
rsae sae_src sae 100
xsa inp inn sae out vdd 0 sense_amp
cout out 0 10f
.end
