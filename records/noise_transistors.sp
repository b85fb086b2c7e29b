* klaro-lna record: noise figure of the transistors from 1.0 to 1.8 GHz in each band state
* As the noise bench, over the wider span of the model's record.
.include header.spice
.include cells.spice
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
noise v(out) v1 lin 81 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_transistors_l2.dat inoise
destroy all

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
noise v(out) v1 lin 81 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_transistors_l1.dat inoise
destroy all

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
noise v(out) v1 lin 81 1.0e9 1.8e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_transistors_l5.dat inoise
.endc
.end
