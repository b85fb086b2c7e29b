* klaro-lna model fit: transconductance from RFIN to OUT at large signal, OUT held at the supply
* OUT sits on VOUT at the supply, so the sweep holds the transconductor's own bend and leaves the output's knee
* to the swing fixture. The first operating point finds RFIN's own bias with the drive left open. The drive then
* closes and sweeps RFIN 0.2 V either side of that bias in 81 steps, with SRC on the bond wire.
.include header.spice
.include cells.spice
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k
VOUT vdd out 0
XLS src 0 bond_wire f0={f0}
VRF drive 0 0
RDRIVE drive rfin 1e12
XDUT rfin src out band l5 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
op
let bias = v(rfin)
let lowest = bias - 0.2
let highest = bias + 0.2
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l2.dat iout supply

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
alter rdrive = 1e12
op
let bias = v(rfin)
let lowest = bias - 0.2
let highest = bias + 0.2
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l1.dat iout supply

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
alter rdrive = 1e12
op
let bias = v(rfin)
let lowest = bias - 0.2
let highest = bias + 0.2
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l5.dat iout supply
.endc
.end
