sense amplifier input-referred noise at its balanced point
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise is taken from .noise at one bias point: sae held
* high and both inputs at the precharge level, where the latch sits at its
* balanced point. KLU is left out because it breaks .noise.
* At that point the input pair has discharged its drains and works in
* triode, so little of the input reaches the latch (latch_gain) and the
* figure overstates the noise of a read, where the pair amplifies first.

vdd vdd 0 {vdd}

* bitline-like inputs at the precharge level
* The source resistors are silent, so the figure is the amplifier's own
* noise and not the bitline's kT/C.
vinp inp_source 0 dc {vdd} ac 1
vinn inn_source 0 dc {vdd}
rinp inp_source inp 20k noisy=0
rinn inn_source inn 20k noisy=0
cinp inp 0 20f
cinn inn 0 20f

* sense enable held high through the buffer's resistance
vsae sae_source 0 dc {vdd}
rsae sae_source sae 200

xsense inp inn sae out vdd 0 sense_amp
cout out 0 10f

* start the operating point near the balanced latch
* Left to itself the solver lands in one of the two decided states, where
* the latch has no small-signal gain from the inputs.
.nodeset v(xsense.la)={vdd/2} v(xsense.lb)={vdd/2} v(xsense.da)=0.1 v(xsense.db)=0.1

.control
op
let supply = @vdd[dc]
let la = v(xsense.la)
let lb = v(xsense.lb)
let da = v(xsense.da)
let db = v(xsense.db)

* refuse a latch that has already decided
* A latch off its balanced point has no small-signal gain from the inputs.
let balance = abs(la - lb)
if balance > 0.05 * supply | abs(da - db) > 0.05 * supply
  echo "error: the latch is not at its balanced point"
  quit 1
end
let latch_v = (la + lb) / 2
echo "latch_v = $&latch_v"

* write the spectra over the decision's band
* The band ends at 1.4 GHz, 1/(2 x 0.35 ns), the drawn amplifier's decision
* at tt. It starts at 1 kHz, so that drift within a millisecond counts too.
noise v(xsense.la, xsense.lb) vinp dec 20 1k 1.42g
setplot noise1
wrdata input_noise.txt inoise_spectrum
wrdata output_noise.txt onoise_spectrum
.endc

.end
