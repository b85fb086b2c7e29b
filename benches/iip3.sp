* klaro-lna iip3: two tones 10.23 MHz either side of each band centre, -35 dBm each from 50 ohm
* Every product is a multiple of 10.23 MHz, so the last whole 97.75 ns period, after 27 ns of settling, holds them all.
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9 tone=11.25m
* KLU solves the extracted core's transient 20 to 30% faster than the sparse solver, with the same figures.
* Trapezoidal integration at 20 ps reads every IIP3 within 0.03 dB of gear at 10 ps, in half the time.
.options klu method=trap
VDD vdd 0 {vdd}
V1 emf mid dc 0 sin(0 {tone} {f0 - 10.23e6})
V2 mid 0 dc 0 sin(0 {tone} {f0 + 10.23e6})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames

* L2
tran 20p 125n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata iip3_l2.dat v_out v_emf

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
tran 20p 125n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata iip3_l1.dat v_out v_emf

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
tran 20p 125n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata iip3_l5.dat v_out v_emf
.endc
.end
