reference: replica bitlines restored to the array supply and to vref after a read
.include $ROOT/cells/array_replica.spice

* The timing block idles with clk low, so pre_b holds the replica column in
* precharge. rbl and rblb start where a read and the amplifiers' kick leave
* them, and the figures are taken 3 ns later, the shortest precharge phase
* that a 10 ns cycle leaves after the sense pulse.

vperiph vdd 0 {vdd}
vcells vdd_array 0 {vdd}

* replica reference 150 mV below precharge, through 2 kOhm with 2 pF of decoupling
vref_src vref_src 0 {vdd-0.15}
rref vref_src vref 2k
cref vref 0 2p

* idle inputs through a real source impedance
rclk clk 0 300
rce ce 0 1k
rwe we 0 1k
rbusy busy 0 2k
rcal_req cal_req 0 2k

* timing block with the delay line ends at rest
xtiming clk ce we busy cal_req fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd_array vdd 0 timing
xdelay_read start_rd fire_r 0 0 0 0 vdd 0 delay_line
xdelay_write start_wr fire_w vdd 0 write_delay

* replica column and row 0, every wordline low, data bitlines at the array supply
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ rbl rblb vdd_array 0 array

* replica amplifier in reset, and the loads of the timing block's outputs in the macro
xsa_replica rblb rbl sae resolved vdd 0 replica_amp
cresolved resolved 0 2f
cpre_b pre_b 0 90f
cwr_en wr_en 0 80f
csae sae 0 220f
cwlen wlen 0 30f
cclk_buf clk_buf 0 40f
cclk_din clk_din 0 40f

* bitlines as a read and the amplifiers' kick leave them, vref settled on its decoupling
.ic v(rbl)={vdd-0.45} v(rblb)={vdd-0.55} v(vref)={vdd-0.15}

.control
save rbl rblb vref pre_b
tran 5p 3.2n
let supply = @vperiph[dc]
let half = supply / 2

* measure the restore
let rbl_end = -1
let rblb_end = -1
let vref_end = -1
let pre_b_end = -1
let rbl_start = -1
let rblb_start = -1
meas tran rbl_start find v(rbl) at=1p
meas tran rblb_start find v(rblb) at=1p
meas tran rbl_end find v(rbl) at=3n
meas tran rblb_end find v(rblb) at=3n
meas tran vref_end find v(vref) at=3n
meas tran pre_b_end find v(pre_b) at=3n

* stop on any failed measure
if rbl_end < 0 | rblb_end < 0 | vref_end < 0 | pre_b_end < -0.5 | rbl_start < 0 | rblb_start < 0
  echo "error: a reference measure failed"
  quit 1
end

* refuse a run that did not start discharged or was not in precharge
if rbl_start > supply - 0.3 | rblb_start > supply - 0.3
  echo "error: the replica bitlines did not start discharged"
  quit 1
end
if pre_b_end > 0.1 * supply
  echo "error: pre_b is not low, so the column is not in precharge"
  quit 1
end

let reference_gap_mv = (rbl_end - rblb_end) * 1e3
let vref_error_mv = (rblb_end - vref_end) * 1e3
echo "reference_gap_mv = $&reference_gap_mv"
echo "vref_error_mv = $&vref_error_mv"
.endc

.end
