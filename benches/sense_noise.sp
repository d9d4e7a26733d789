sense amplifier input-referred noise while it integrates
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise is an estimate from .noise at one bias point: sae
* high, both inputs at the precharge level, and the pair's drains held where
* the latch's n-channel devices start to conduct, so the input pair works in
* saturation as it does while it integrates the bitline difference. The
* output is the pair's differential drain current, read through two probes.
* KLU is left out because it breaks .noise.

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

* hold the pair's drains at the latch's turn-on level
vhold hold 0 {vdd-0.5}
vprobe_a xsense.da hold 0
vprobe_b xsense.db hold 0

* differential drain current as a voltage, 1 V per mA
hprobe_a sense middle vprobe_a 1k
hprobe_b middle 0 vprobe_b -1k

.control
op
let supply = @vdd[dc]
let da = v(xsense.da)
let db = v(xsense.db)
let tail = v(xsense.tail)

* refuse a pair that is not in saturation
* Each drain must sit at least 0.2 V above the tail, well past the pair's
* overdrive at this bias.
if da - tail < 0.2 | db - tail < 0.2
  echo "error: the input pair is not in saturation"
  quit 1
end
let tail_v = tail
echo "tail_v = $&tail_v"

* write the spectra over the decision's band
* The band ends at 1.4 GHz, 1/(2 x 0.35 ns), the drawn amplifier's decision
* at tt. It starts at 1 kHz, so that drift within a millisecond counts too.
noise v(sense) vinp dec 20 1k 1.42g
setplot noise1
wrdata input_noise.txt inoise_spectrum
wrdata output_noise.txt onoise_spectrum
.endc

.end
