* klaro-lna ac: gain from the source EMF and input match in every band
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 101 1.1776e9 1.2776e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata ac_l2.dat gain_re gain_im s11_re s11_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 101 1.52542e9 1.62542e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata ac_l1.dat gain_re gain_im s11_re s11_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 101 1.12645e9 1.22645e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata ac_l5.dat gain_re gain_im s11_re s11_im
.endc
.end
