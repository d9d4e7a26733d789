supply: current of each block at 100 MHz, writes and reads alternating
.include $ROOT/cells/array_wired.spice
.include $ROOT/benches/supply_macro.inc
.include $ROOT/benches/supply_stimulus.inc
.include $ROOT/benches/macro_fixture.inc

* KLU, because the sparse default took half as long again on the whole macro
.options klu

.control
save clk vperiph#branch vcells#branch
+ v.xmacro.vprobe_timing#branch v.xmacro.vprobe_decoder#branch v.xmacro.vprobe_delay#branch
+ v.xmacro.vprobe_din#branch v.xmacro.vprobe_sense#branch v.xmacro.vprobe_replica_amp#branch
+ v.xmacro.vprobe_array_cells#branch v.xmacro.vprobe_column_cells#branch v.xmacro.vprobe_timing_cells#branch
tran 0.5n $&stop_time

* average over the alternating accesses, from the third access to one period after the last
let begin = first_access_time + 2 * 10e-9
let end = stop_time - 2e-9
meas tran total_periph avg vperiph#branch from=$&begin to=$&end
meas tran total_cells avg vcells#branch from=$&begin to=$&end
meas tran timing avg v.xmacro.vprobe_timing#branch from=$&begin to=$&end
meas tran decoder avg v.xmacro.vprobe_decoder#branch from=$&begin to=$&end
meas tran delay avg v.xmacro.vprobe_delay#branch from=$&begin to=$&end
meas tran din avg v.xmacro.vprobe_din#branch from=$&begin to=$&end
meas tran sense avg v.xmacro.vprobe_sense#branch from=$&begin to=$&end
meas tran replica_amp avg v.xmacro.vprobe_replica_amp#branch from=$&begin to=$&end
meas tran array_cells avg v.xmacro.vprobe_array_cells#branch from=$&begin to=$&end
meas tran column_cells avg v.xmacro.vprobe_column_cells#branch from=$&begin to=$&end
meas tran timing_cells avg v.xmacro.vprobe_timing_cells#branch from=$&begin to=$&end

* report in uA drawn from each supply
let supply_ua = -(total_periph + total_cells) * 1e6
let timing_ua = timing * 1e6
let decoder_ua = decoder * 1e6
let delay_ua = delay * 1e6
let din_ua = din * 1e6
let sense_ua = sense * 1e6
let replica_amp_ua = replica_amp * 1e6
let array_cells_ua = array_cells * 1e6
let column_cells_ua = column_cells * 1e6
let timing_cells_ua = timing_cells * 1e6
let outside_ua = supply_ua - (timing_ua + decoder_ua + delay_ua + din_ua + sense_ua + replica_amp_ua + array_cells_ua + column_cells_ua + timing_cells_ua)
echo "supply_ua = $&supply_ua"
echo "timing_ua = $&timing_ua"
echo "decoder_ua = $&decoder_ua"
echo "delay_ua = $&delay_ua"
echo "din_ua = $&din_ua"
echo "sense_ua = $&sense_ua"
echo "replica_amp_ua = $&replica_amp_ua"
echo "array_cells_ua = $&array_cells_ua"
echo "column_cells_ua = $&column_cells_ua"
echo "timing_cells_ua = $&timing_cells_ua"
echo "outside_ua = $&outside_ua"
.endc
.end
