* klaro-lna loop: VG of the bias mirror after a small current step into VG, from the operating point
* ngspice names the core's inner net VG xdut.xcore.vg once it expands the amplifier, and a bench element on that
* name joins it, so the step reaches VG without a port. VG is read ahead of the gate resistor.
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
* KLU solves the extracted core's transient 20 to 30% faster than the sparse solver, with the same figures.
.options klu
VDD vdd 0 {vdd}
V1 emf 0 0
RS emf in 50

* STEP
* 2 uA into VG, about 2% of the replica's current, with a 1 ns edge at 30 ns.
ISTEP 0 xdut.xcore.vg pwl(0 0 30n 0 31n 2u)
.save v(xdut.xcore.vg)

.control
set wr_singlescale
set wr_vecnames

* L2
tran 0.1n 200n 0 0.1n
let v_vg = v(xdut.xcore.vg)
wrdata loop_l2.dat v_vg

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
tran 0.1n 200n 0 0.1n
let v_vg = v(xdut.xcore.vg)
wrdata loop_l1.dat v_vg

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
tran 0.1n 200n 0 0.1n
let v_vg = v(xdut.xcore.vg)
wrdata loop_l5.dat v_vg
.endc
.end
