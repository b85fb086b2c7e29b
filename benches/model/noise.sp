* klaro-lna model fit: noise of the IP referred to the source EMF, OUT held at the supply
* The source resistor, the board's inductor losses and the pin drive's resistors are noiseless, and OUT sits on a
* noiseless 1 ohm to the supply, so every noise source left is the IP's own.
.include header.spice
.include cells.spice
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
.options sparse
VDD vdd 0 {vdd}
.include benches/pins.spice
V1 emf 0 dc 0 ac 1
RS emf in 50 noisy=0
XBOARD in rfin src lsgnd board f0={f0} noisy=0
VLS lsgnd 0 0
ROUT vdd out 1 noisy=0
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
noise v(out) v1 lin 3 1.2266e9 1.2286e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise_l2.dat inoise
destroy all

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
noise v(out) v1 lin 3 1.57442e9 1.57642e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise_l1.dat inoise
destroy all

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
noise v(out) v1 lin 3 1.17545e9 1.17745e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise_l5.dat inoise
.endc
.end
