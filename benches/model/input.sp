* klaro-lna model fit: input impedance at RFIN and short-circuit transconductance into OUT
* A 1 A AC current feeds RFIN, SRC sits on the bond wire and OUT is held at the supply through VOUT.
.include header.spice
.include cells.spice
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
.include benches/pins.spice
VOUT vdd out 0
XLS src 0 bond_wire f0={f0}
IIN 0 rfin dc 0 ac 1
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 3 1.2266e9 1.2286e9
let zin_re = real(v(rfin))
let zin_im = imag(v(rfin))
let gm_re = real(i(vout) / v(rfin))
let gm_im = imag(i(vout) / v(rfin))
wrdata input_l2.dat zin_re zin_im gm_re gm_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 3 1.57442e9 1.57642e9
let zin_re = real(v(rfin))
let zin_im = imag(v(rfin))
let gm_re = real(i(vout) / v(rfin))
let gm_im = imag(i(vout) / v(rfin))
wrdata input_l1.dat zin_re zin_im gm_re gm_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 3 1.17545e9 1.17745e9
let zin_re = real(v(rfin))
let zin_im = imag(v(rfin))
let gm_re = real(i(vout) / v(rfin))
let gm_im = imag(i(vout) / v(rfin))
wrdata input_l5.dat zin_re zin_im gm_re gm_im
.endc
.end
