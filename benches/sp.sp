* klaro-lna sp: two-port from the board input to the mixer input, 0.1 to 10 GHz, both band states
.include design/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
* port 2 sits on the mixer input behind a DC block, with the mixer load still in place
CBLOCK out port2 1u
V2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
* 400 points a decade put every band centre within 0.3% of a point in the touchstone files.
* At 40 a decade the point nearest L2 lay 2.6% off.
* wrs2p of ngspice 45 stops with "No Rbase vector given" unless the reference impedance is set by hand
sp dec 400 1e8 1e10
let Rbase = 50
wrs2p sp_l2.s2p

alterparam band=1
alterparam f0=1.57542e9
reset
sp dec 400 1e8 1e10
let Rbase = 50
wrs2p sp_l1.s2p

alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
reset
sp dec 400 1e8 1e10
let Rbase = 50
wrs2p sp_l5.s2p
.endc
.end
