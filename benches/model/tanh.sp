* klaro-lna model fit: large-signal transconductance from RFIN to OUT on the tank's load line
* OUT is fed through rload, the tank's resistance at resonance, from a supply raised by the idle current
* times rload, so that OUT idles at VDD as it does on the tank inductor. The first operating point finds
* RFIN's own bias with the drive left open. The drive then closes and sweeps RFIN 0.2 V either side of
* that bias in 81 steps, with SRC on the bond wire.
.include header.spice
.include cells.spice
.include benches/board.spice
.include load.spice
.param band=0 l5=0 f0=1.2276e9
.csparam supply_volts={vdd} load_l2={rload_l2} load_l1={rload_l1} load_l5={rload_l5}
VDD vdd 0 {vdd}
.include benches/pins.spice
VLOAD load 0 {vdd}
VOUT load feed 0
RLOAD feed out 1m
XLS src 0 bond_wire f0={f0}
VRF drive 0 0
RDRIVE drive rfin 1e12
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
op
let bias = v(rfin)
let raised = supply_volts + i(vout) * load_l2
let lowest = bias - 0.2
let highest = bias + 0.2
alter vload = $&raised
alter rload = $&load_l2
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l2.dat iout supply out

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
op
let bias = v(rfin)
let raised = supply_volts + i(vout) * load_l1
let lowest = bias - 0.2
let highest = bias + 0.2
alter vload = $&raised
alter rload = $&load_l1
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l1.dat iout supply out

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
op
let bias = v(rfin)
let raised = supply_volts + i(vout) * load_l5
let lowest = bias - 0.2
let highest = bias + 0.2
alter vload = $&raised
alter rload = $&load_l5
alter rdrive = 1m
dc vrf $&lowest $&highest 5m
let iout = i(vout)
let supply = -i(vdd) + i(vout)
wrdata tanh_l5.dat iout supply out
.endc
.end
