* Gain from the source EMF and S11 in each band, 200 MHz either side of each centre
.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 201 1.0276e9 1.4276e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata gain_l2.dat gain_re gain_im s11_re s11_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 201 1.37542e9 1.77542e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata gain_l1.dat gain_re gain_im s11_re s11_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 201 0.97645e9 1.37645e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
let s11_re = real(2*v(in) - 1)
let s11_im = imag(2*v(in) - 1)
wrdata gain_l5.dat gain_re gain_im s11_re s11_im
.endc
