replica cell read current and dummy leakage
* The wordline is high and bl is held at the supply, as in a calibration
* read. blb is held 150 mV below the supply, where rblb floats during the
* read, so the current in it is the leakage of the dummy access device.

xdut bl blb wl vdd_cell 0 replica_cell

vsupply vdd_cell 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd - 0.15}

* settle, then average
.tran 10p 2n
.meas tran i_bl avg i(vbl) from=1n to=2n
.meas tran i_blb avg i(vblb) from=1n to=2n
.meas tran read_ua param='abs(i_bl) * 1e6'
.meas tran blb_leak_na param='abs(i_blb) * 1e9'
.end
