* klaro-lna model fit: output admittance at OUT
* OUT is driven by VOUT at the supply, and RFIN sees the 50 ohm source through the board.
.include header.spice
.include cells.spice
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
.include benches/pins.spice
VOUT out 0 dc {vdd} ac 1
RS in 0 50
XBOARD in rfin src lsgnd board f0={f0}
VLS lsgnd 0 0
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 3 1.2266e9 1.2286e9
let yout_re = real(-i(vout))
let yout_im = imag(-i(vout))
wrdata output_l2.dat yout_re yout_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 3 1.57442e9 1.57642e9
let yout_re = real(-i(vout))
let yout_im = imag(-i(vout))
wrdata output_l1.dat yout_re yout_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 3 1.17545e9 1.17745e9
let yout_re = real(-i(vout))
let yout_im = imag(-i(vout))
wrdata output_l5.dat yout_re yout_im
.endc
.end
