sense amplifier resolve, kickback, sign and offset

.param c1=-0.1 c2=0.1 c3=-0.015 c4=0.015

vdd vdd 0 {vdd}

* bitline-like inputs, the higher one at the precharge level
vinp inp_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd-(abs(c1)-c1)/2} 6.5n {vdd-(abs(c1)-c1)/2} 6.6n {vdd-(abs(c2)-c2)/2}
+ 12.5n {vdd-(abs(c2)-c2)/2} 12.6n {vdd-(abs(c3)-c3)/2} 18.5n {vdd-(abs(c3)-c3)/2} 18.6n {vdd-(abs(c4)-c4)/2})
vinn inn_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd-(abs(c1)+c1)/2} 6.5n {vdd-(abs(c1)+c1)/2} 6.6n {vdd-(abs(c2)+c2)/2}
+ 12.5n {vdd-(abs(c2)+c2)/2} 12.6n {vdd-(abs(c3)+c3)/2} 18.5n {vdd-(abs(c3)+c3)/2} 18.6n {vdd-(abs(c4)+c4)/2})
rinp inp_source inp 20k
rinn inn_source inn 20k
cinp inp 0 20f
cinn inn 0 20f

* sense enable, 60 ps edges through the buffer's resistance
vsae sae_source 0 pwl(0 0 5n 0 5.06n {vdd} 6n {vdd} 6.06n 0 11n 0 11.06n {vdd} 12n {vdd} 12.06n 0
+ 17n 0 17.06n {vdd} 18n {vdd} 18.06n 0 23n 0 23.06n {vdd} 24n {vdd} 24.06n 0)
rsae sae_source sae 200

xsense inp inn sae out vdd 0 sense_amp
cout out 0 10f

.control
save inp inn sae out xsense.la i(vdd) i(vsae)
tran 2p 24.5n
let supply = @vdd[dc]
let half = supply / 2

* measure the resolving cycle
let start_out = -1
let resolve = -1
let decide = -1
let inp_before = -1
let inn_before = -1
let inp_min = -1
let inn_min = -1
let sae_charge = 0
let active_current = 1
let reset_current = 1
meas tran start_out find v(out) at=10.95n
meas tran resolve trig v(sae) val=$&half rise=2 targ v(out) val=$&half rise=1
meas tran decide trig v(sae) val=$&half rise=2 targ v(xsense.la) val=$&half fall=1 td=10n
meas tran inp_before find v(inp) at=10.95n
meas tran inn_before find v(inn) at=10.95n
meas tran inp_min min v(inp) from=11n to=12n
meas tran inn_min min v(inn) from=11n to=12n
meas tran sae_charge integ i(vsae) from=10.95n to=11.5n
meas tran active_current avg i(vdd) from=11.8n to=11.98n
meas tran reset_current avg i(vdd) from=21n to=22.9n

* read the small-signal decisions
let low_out = -1
let high_out = -1
meas tran low_out find v(out) at=18.45n
meas tran high_out find v(out) at=24.45n

* stop on any failed measure
let failed = 0
if start_out < -0.5 | low_out < -0.5 | high_out < -0.5 | inp_before < -0.5 | inn_before < -0.5
  let failed = 1
end
if resolve <= 0 | decide <= 0 | inp_min <= 0 | inn_min <= 0
  let failed = 1
end
if sae_charge >= 0 | active_current > 0.5 | reset_current > 0.5
  let failed = 1
end
if failed > 0
  echo "error: a sense measure failed"
  quit 1
end

* refuse a run that starts away from a rail
if start_out > 0.1 * supply
  echo "error: out did not start low"
  quit 1
end

let sign_errors = 0
if low_out > half
  let sign_errors = sign_errors + 1
end
if high_out < half
  let sign_errors = sign_errors + 1
end
let kick_inp = inp_before - inp_min
let kick_inn = inn_before - inn_min
let kickback_mv = kick_inp * 1000
if kick_inn > kick_inp
  let kickback_mv = kick_inn * 1000
end
let resolve_ns = resolve * 1e9
let decide_ns = decide * 1e9
let sae_ff = -sae_charge / supply * 1e15
let static_na = abs(active_current) * 1e9
if abs(reset_current) * 1e9 > static_na
  let static_na = abs(reset_current) * 1e9
end
* keep the figures, since each later run opens a new plot
set resolve_ns = "$&resolve_ns"
set decide_ns = "$&decide_ns"
set kickback_mv = "$&kickback_mv"
set sign_errors = "$&sign_errors"
set sae_ff = "$&sae_ff"
set static_na = "$&static_na"

* check both ends of the offset search
* The offset comes mostly from xinp/xinn and xla/xlb. With the former NAND
* latch at tt, a 10 mV threshold shift moved it by 11.6 mV on xinp and 5.2 mV
* on xla, and by less than 0.1 mV on xpa, xra, xrda, xqn2 and xqp1. With the
* kit's mismatch that gave about 5.5 mV from the input pair and 4.6 mV from
* the latch pair, 7.1 mV in all. One input sits at the precharge level and the other below it.
set low = -0.04
set high = 0.04
alterparam c2 = $low
reset
tran 2p 12.4n
let decision = -1
meas tran decision find v(out) at=12.35n
let half = @vdd[dc] / 2
if decision < -0.5 | decision > half
  echo "error: offset search lower end not low"
  quit 1
end
alterparam c2 = $high
reset
tran 2p 12.4n
let decision = -1
meas tran decision find v(out) at=12.35n
let half = @vdd[dc] / 2
if decision < half
  echo "error: offset search upper end not high"
  quit 1
end

* bisect the offset over two cycles a trial
set steps = 0
while $steps < 10
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alterparam c2 = $trial
  reset
  tran 2p 12.4n
  let decision = -1
  meas tran decision find v(out) at=12.35n
  let half = @vdd[dc] / 2
  if decision < -0.5
    echo "error: offset trial failed"
    quit 1
  end
  if decision > half
    set high = $trial
  else
    set low = $trial
  end
  let next = $steps + 1
  set steps = "$&next"
end
let offset_mv = ($low + $high) / 2 * 1000

* report
echo "resolve_ns = $resolve_ns"
echo "decide_ns = $decide_ns"
echo "kickback_mv = $kickback_mv"
echo "sign_errors = $sign_errors"
echo "offset_mv = $&offset_mv"
echo "sae_ff = $sae_ff"
echo "static_na = $static_na"
.endc

.end
