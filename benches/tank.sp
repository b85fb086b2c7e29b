* lna_tank alone: bank admittance at OUT in each band state, OUT held at the supply as the tank inductor holds it
.param band=0 l5=0 en=1 trim0=0 trim1=0 trim2=1 f0=1.2276e9
VDD vdd 0 {vdd}
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k
EEN ensrc 0 vdd 0 {en}
REN ensrc en 1k
ETRIM0 trim0src 0 vdd 0 {trim0}
RTRIM0 trim0src trim0 1k
ETRIM1 trim1src 0 vdd 0 {trim1}
RTRIM1 trim1src trim1 1k
ETRIM2 trim2src 0 vdd 0 {trim2}
RTRIM2 trim2src trim2 1k
VOUT out 0 dc {vdd} ac 1
XDUT band l5 en trim0 trim1 trim2 out vdd 0 lna_tank

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 21 1.21737e9 1.23783e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l2.dat y_re y_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 21 1.56519e9 1.58565e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l1.dat y_re y_im

* L5, with BAND low
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
ac lin 21 1.16622e9 1.18668e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l5.dat y_re y_im

* L2 at trim codes 000, 101 and 110, each bit's step from the default 100
alterparam l5=0
alterparam f0=1.2276e9
alterparam trim2=0
reset
ac lin 21 1.21737e9 1.23783e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l2_000.dat y_re y_im

alterparam trim2=1
alterparam trim0=1
reset
ac lin 21 1.21737e9 1.23783e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l2_101.dat y_re y_im

alterparam trim0=0
alterparam trim1=1
reset
ac lin 21 1.21737e9 1.23783e9
let y_re = real(-i(vout))
let y_im = imag(-i(vout))
wrdata tank_l2_110.dat y_re y_im
.endc
.end
