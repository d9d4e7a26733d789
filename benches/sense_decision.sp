sense amplifier decision time at 50 mV of input

.param step=0.05

vdd vdd 0 {vdd}

* bitline-like inputs, the higher one at the precharge level
* The sign of the input flips each cycle, so every decision moves out.
vinp inp_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd-step} 6.5n {vdd-step} 6.6n {vdd} 12.5n {vdd} 12.6n {vdd-step})
vinn inn_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd} 6.5n {vdd} 6.6n {vdd-step} 12.5n {vdd-step} 12.6n {vdd})
rinp inp_source inp 20k
rinn inn_source inn 20k
cinp inp 0 20f
cinn inn 0 20f

* sense enable, 60 ps edges through the buffer's resistance
vsae sae_source 0 pwl(0 0 5n 0 5.06n {vdd} 6n {vdd} 6.06n 0 11n 0 11.06n {vdd} 12n {vdd} 12.06n 0
+ 17n 0 17.06n {vdd} 18n {vdd} 18.06n 0)
rsae sae_source sae 200

xsense inp inn sae out vdd 0 sense_amp
cout out 0 10f

.control
save inp inn sae out vdd#branch
tran 2p 18.5n
let supply = @vdd[dc]
let half = supply / 2

* measure the rising and the falling decision
let rise = -1
let fall = -1
meas tran rise trig v(sae) val=$&half rise=2 targ v(out) val=$&half rise=1 td=10n
meas tran fall trig v(sae) val=$&half rise=3 targ v(out) val=$&half fall=1 td=16n

* stop on any failed measure
if rise <= 0 | fall <= 0
  echo "error: a decision measure failed"
  quit 1
end

let decision_ns = rise * 1e9
if fall > rise
  let decision_ns = fall * 1e9
end
echo "decision_ns = $&decision_ns"

* average the supply current over two cycles from the first sense enable
meas tran supply_current avg i(vdd) from=5n to=17n
if supply_current >= 0
  echo "error: the supply current measure failed"
  quit 1
end
let supply_ua = -supply_current * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
