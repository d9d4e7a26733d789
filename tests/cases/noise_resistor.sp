resistor divider noise, known answer for measure.noise
* The upper resistor is the only noisy one, so the input-referred density
* is its own thermal noise, sqrt(4kTR), and the divider's gain is 0.5.

.options temp=27
vin in 0 dc 0 ac 1
rupper in out 10k
rlower out 0 10k noisy=0
cload out 0 1f

.control
noise v(out) vin dec 20 1k 1g
setplot noise1
wrdata input_noise.txt inoise_spectrum
wrdata output_noise.txt onoise_spectrum
.endc

.end
