* klaro-lna enable: EN low for 10 us at full supply, then stepped high, supply and stage current to 40 us
* The transient starts from the powered-down operating point, because EN is low at time zero.
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
.options klu
VDD vdd 0 {vdd}
RS in 0 50

.control
set wr_singlescale
set wr_vecnames
save vdd#branch vls#branch en
alterparam en=0

* L2
reset
tran 20n 40u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_enable = v(en)
let i_design = 0*time + 4.6e-3
wrdata enable_l2.dat i_stage i_supply v_enable i_design

* L1
alterparam band=1
reset
tran 20n 40u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_enable = v(en)
let i_design = 0*time + 2.5e-3
wrdata enable_l1.dat i_stage i_supply v_enable i_design

* L5
alterparam band=0
alterparam l5=1
reset
tran 20n 40u 0 20n
let i_stage = i(vls)
let i_supply = -i(vdd)
let v_enable = v(en)
let i_design = 0*time + 4.85e-3
wrdata enable_l5.dat i_stage i_supply v_enable i_design
.endc
.end
