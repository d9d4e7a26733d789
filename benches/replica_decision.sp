data and replica amplifier decisions on one input and one sae edge

.param step=0.05

vdata vdd_data 0 {vdd}
vreplica vdd_replica 0 {vdd}
vsupply vdd 0 {vdd}

* bitline-like inputs, the higher one at the precharge level
* The sign flips each cycle, so every decision moves out. Each amplifier
* has its own source resistance, so neither one's kick reaches the other.
vinp inp_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd-step} 6.5n {vdd-step} 6.6n {vdd} 12.5n {vdd} 12.6n {vdd-step})
vinn inn_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd} 6.5n {vdd} 6.6n {vdd-step} 12.5n {vdd-step} 12.6n {vdd})
rinp_data inp_source inp_data 20k
rinn_data inn_source inn_data 20k
cinp_data inp_data 0 20f
cinn_data inn_data 0 20f
rinp_replica inp_source inp_replica 20k
rinn_replica inn_source inn_replica 20k
cinp_replica inp_replica 0 20f
cinn_replica inn_replica 0 20f

* one sae net for both, 60 ps edges through the timing block's driver
vsae sae_source 0 pwl(0 0 5n 0 5.06n {vdd} 6n {vdd} 6.06n 0 11n 0 11.06n {vdd} 12n {vdd} 12.06n 0
+ 17n 0 17.06n {vdd} 18n {vdd} 18.06n 0 23n 0 23.06n {vdd} 24n {vdd} 24.06n 0)
rsae sae_source sae 100

* amplifiers with their loads in the macro
* dout carries the fixture's 10 fF. resolved drives only the FSM's adc_bridge,
* which loads nothing, so it gets no capacitor.
xdata inp_data inn_data sae out_data vdd_data 0 sense_amp
cout_data out_data 0 10f
xreplica inp_replica inn_replica sae out_replica vdd_replica 0 replica_amp

.control
save sae out_data out_replica xdata.la xdata.lb xreplica.la xreplica.lb i(vdata) i(vreplica)
tran 2p 24.5n
let supply = @vsupply[dc]
let half = supply / 2
let low = supply / 10
let high = supply - low

* measure each amplifier's decision in cycles 2 and 3
* Cycle 2 (sae at 11 ns) has inp high and la falls, cycle 3 (sae at 17 ns)
* has inn high and lb falls.
foreach amp data replica
  foreach cycle 2 3
    if $cycle eq 2
      set side = la
    else
      set side = lb
    end
    let start = 6n * $cycle - 1.5n
    let decision = -1
    let latch = -1
    meas tran decision trig v(sae) val=$&half rise=$cycle targ v(out_{$amp}) val=$&half cross=1 td=$&start
    meas tran latch trig v(sae) val=$&half rise=$cycle targ v(x{$amp}.{$side}) val=$&half fall=1 td=$&start
    if decision <= 0 | latch <= 0
      echo "error: no decision from $amp in cycle $cycle"
      quit 1
    end

    * read the decision before sae falls and the held level before the next sae
    let decided_at = 6n * $cycle - 0.05n
    let held_at = 6n * $cycle + 4.95n
    let level = -1
    let held = -1
    meas tran level find v(out_{$amp}) at=$&decided_at
    meas tran held find v(out_{$amp}) at=$&held_at
    let sign = 0
    if level > high
      let sign = 1
    end
    if level < low
      let sign = -1
    end
    let decision_ns = decision * 1e9
    let latch_ns = latch * 1e9
    echo "{$amp}_cycle{$cycle}_decision_ns = $&decision_ns"
    echo "{$amp}_cycle{$cycle}_latch_ns = $&latch_ns"
    echo "{$amp}_cycle{$cycle}_sign = $&sign"
    echo "{$amp}_cycle{$cycle}_held_v = $&held"
  end

  * average supply current over the last two cycles
  let current = 0
  meas tran current avg i(v{$amp}) from=11n to=23n
  let current_ua = -current * 1e6
  echo "{$amp}_supply_ua = $&current_ua"
end
.endc

.end
