* klaro-lna model fit: stage current against OUT's voltage, the output's knee
* RFIN rests at its own bias through the gate resistor, SRC sits on the bond wire, and VOUT sweeps OUT from VSS
* to the supply.
.include header.spice
.include cells.spice
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
.csparam supply_volts={vdd}
VDD vdd 0 {vdd}
.include benches/pins.spice
VOUT feed 0 {vdd}
ROUT feed out 1m
XLS src 0 bond_wire f0={f0}
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

.control
set wr_singlescale
set wr_vecnames

* L2
dc vout 0 $&supply_volts 10m
let iout = -i(vout)
wrdata swing_l2.dat iout

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
dc vout 0 $&supply_volts 10m
let iout = -i(vout)
wrdata swing_l1.dat iout

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
dc vout 0 $&supply_volts 10m
let iout = -i(vout)
wrdata swing_l5.dat iout
.endc
.end
