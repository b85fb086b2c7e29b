* klaro-lna spread record: bias_ref alone into a diode copy of bias_mirror's reference unit
* The run folder holds header.spice (models, seed, temperature, vdd) and reference.spice (the bias_ref under test).
* The supply is dc {vdd} so that the operating point solves at full supply, while the transient starts from 0 V.
.include header.spice
.include reference.spice
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VSENSE vdd load 0
XREF iref vdd 0 bias_ref

* LOAD
* Eight PMOS units of w 4u l 1u as in bias_mirror's reference, its cascode left out, so IREF sits one Vsg below VDD.
XLOAD1 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD2 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD3 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD4 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD5 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD6 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD7 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1
XLOAD8 iref iref load vdd sg13_lv_pmos w=4u l=1u ng=1

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let i_ref = i(vsense)
let i_supply = -i(vdd)

* START FROM A SUPPLY RAMP
tran 20n 60u 0 20n
let i_ref = i(vsense)
let i_supply = -i(vdd)
let v_supply = v(vdd)
let i_ref_op = 0*time + op1.i_ref
let i_supply_op = 0*time + op1.i_supply
wrdata spread_ref.dat i_ref i_supply v_supply i_ref_op i_supply_op
.endc
.end
