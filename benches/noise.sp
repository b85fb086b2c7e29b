* klaro-lna noise: noise referred to the source EMF in every band
* The source resistor is noiseless, so the figure is F = 1 + vn^2/(4 k 290 K 50 ohm) at any temperature.
* The summary points of each sweep give every device's own noise. They are written whole, because the extracted
* core renames M1's fingers, and the measurement takes M1's gate-resistance share from every rgate source in them.
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
.options sparse
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50 noisy=0

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

* L2
noise v(out) v1 lin 21 1.21737e9 1.23783e9 1
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise_l2.dat inoise onoise
write noise_l2.raw
destroy all

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
noise v(out) v1 lin 21 1.56519e9 1.58565e9 1
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise_l1.dat inoise onoise
write noise_l1.raw
destroy all

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
noise v(out) v1 lin 21 1.16622e9 1.18668e9 1
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise_l5.dat inoise onoise
write noise_l5.raw
.endc
.end
