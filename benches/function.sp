* klaro-lna function: a 1 mV tone at each band centre through the whole amplifier in transient
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
* KLU solves the extracted core's transient 20 to 30% faster than the sparse solver, with the same figures.
* Trapezoidal integration, because gear's numerical damping took 0.2 to 0.4 dB off the tank's tone gain.
.options klu method=trap
VDD vdd 0 {vdd}
V1 emf 0 dc 0 sin(0 1m {f0})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames

* L2
tran 20p 30n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata function_l2.dat v_out v_emf

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
tran 20p 30n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata function_l1.dat v_out v_emf

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
tran 20p 30n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata function_l5.dat v_out v_emf
.endc
.end
