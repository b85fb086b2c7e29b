* klaro-lna startup: supply ramp of 10 us from 0 V, bias current and supply power to 60 us
* The supply is written dc {vdd} so that an operating point solves at full supply, while the transient starts from 0 V.
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
* KLU solves the extracted core's transient 20 to 30% faster than the sparse solver, with the same figures.
.options klu
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
RS in 0 50

.control
set wr_singlescale
set wr_vecnames

* L2
tran 20n 60u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_supply = v(vdd)
let i_design = 0*time + 4.6e-3
wrdata startup_l2.dat i_stage i_supply v_supply i_design

* L1
alterparam band=1
reset
tran 20n 60u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_supply = v(vdd)
let i_design = 0*time + 2.5e-3
wrdata startup_l1.dat i_stage i_supply v_supply i_design

* L5
alterparam band=0
alterparam l5=1
reset
tran 20n 60u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_supply = v(vdd)
let i_design = 0*time + 4.85e-3
wrdata startup_l5.dat i_stage i_supply v_supply i_design
.endc
.end
