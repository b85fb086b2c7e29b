* S12 across each band centre, L2, L1 then L5
.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 21 1.21737e9 1.23783e9
let s12_re = real(2*v(in))
let s12_im = imag(2*v(in))
wrdata isolation_l2.dat s12_re s12_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 21 1.56519e9 1.58565e9
let s12_re = real(2*v(in))
let s12_im = imag(2*v(in))
wrdata isolation_l1.dat s12_re s12_im

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 21 1.16622e9 1.18668e9
let s12_re = real(2*v(in))
let s12_im = imag(2*v(in))
wrdata isolation_l5.dat s12_re s12_im
.endc
