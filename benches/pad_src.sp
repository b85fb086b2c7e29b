* src_pad alone: shunt admittance at PAD held at 0 V by the source bond wire, in each band
.param vpad=0
VDD vdd 0 {vdd}
VPAD pad 0 dc {vpad} ac 1
XDUT pad vdd 0 src_pad
.save i(vpad)

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 21 1.21737e9 1.23783e9
let y_re = real(-i(vpad))
let y_im = imag(-i(vpad))
wrdata pad_l2.dat y_re y_im

* L1
ac lin 21 1.56519e9 1.58565e9
let y_re = real(-i(vpad))
let y_im = imag(-i(vpad))
wrdata pad_l1.dat y_re y_im

* L5
ac lin 21 1.166220e9 1.186680e9
let y_re = real(-i(vpad))
let y_im = imag(-i(vpad))
wrdata pad_l5.dat y_re y_im
.endc
.end
