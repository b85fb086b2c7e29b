* bias_ref alone: IREF into a copy of bias_mirror's reference diode, after a supply ramp of 10 us from 0 V
* The supply is written dc {vdd} so that an operating point solves at full supply, while the transient starts from
* 0 V. A self-biased loop can rest at zero current, so IREF is read at the end of the transient, not from the op.
.param en=1
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
EEN ensrc 0 vdd 0 {en}
REN ensrc en 1k
XDUT en iref vdd 0 bias_ref

* LOAD
* MREF of bias_mirror: eight 4 um by 1 um PMOS units as one device of the same finger width.
XLOAD load load vdd vdd sg13_lv_pmos w=32u l=1u ng=8
VSENSE load iref 0
.save i(vsense) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n
let i_ref = i(vsense)
let v_supply = v(vdd)
wrdata reference.dat i_ref v_supply
.endc
.end
