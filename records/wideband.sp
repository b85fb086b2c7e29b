* klaro-lna record: gain and S11 of the model from 0.1 to 10 GHz in each band state
* The board's inductor losses stay those of the band centre over the whole sweep.
.include header.spice
.include fit.spice
.include model/klaro_lna.spice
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
ac dec 200 1e8 1e10
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata wide_l2.dat gain_re gain_im s11_re s11_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac dec 200 1e8 1e10
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata wide_l1.dat gain_re gain_im s11_re s11_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac dec 200 1e8 1e10
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata wide_l5.dat gain_re gain_im s11_re s11_im
.endc
.end
