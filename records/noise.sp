* klaro-lna record: noise figure of the model from 1.0 to 1.8 GHz in each band state
* The source resistor is noiseless, so F = 1 + vn^2/(4 k 290 K 50 ohm). The board's inductor losses make noise.
.include header.spice
.include fit.spice
.include model/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
.options sparse
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* L2
noise v(out) v1 lin 161 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_l2.dat inoise
destroy all

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
noise v(out) v1 lin 161 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_l1.dat inoise
destroy all

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
noise v(out) v1 lin 161 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_l5.dat inoise
.endc
.end
