* bias_mirror alone: current of a copy of the input stage in each band state, IREF swept about its design value
.param band=0 l5=0 en=1
VDD vdd 0 {vdd}
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k
EEN ensrc 0 vdd 0 {en}
REN ensrc en 1k
IREF iref 0 20u
XDUT band l5 en iref vg vcas vdd 0 bias_mirror

* STAGE COPY
* M1 and M2 as single kit devices with the same finger width as the 20 units of lna_input.
XM1 casc vg 0 0 sg13_lv_nmos w=300u l=0.13u ng=120
XM2 drain vcas casc 0 sg13_lv_nmos w=300u l=0.13u ng=120
VSTAGE vdd drain 0

.control
set wr_singlescale
set wr_vecnames

* L2
dc iref 19u 21u 0.5u
let i_stage = i(vstage)
wrdata mirror_l2.dat i_stage

* L1
alterparam band=1
reset
dc iref 19u 21u 0.5u
let i_stage = i(vstage)
wrdata mirror_l1.dat i_stage

* L5
alterparam band=0
alterparam l5=1
reset
dc iref 19u 21u 0.5u
let i_stage = i(vstage)
wrdata mirror_l5.dat i_stage
.endc
.end
