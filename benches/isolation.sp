* lna_core alone: reverse transmission from the mixer input to the board input in each band state
* The reference current comes from the bench. Both ports see 50 ohm, so S12 = 2 v(in) for 1 V behind port 2.
.include benches/board.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
.include benches/pins.spice
IREF iref 0 20u

* PORTS, BOARD AND LOADS
RS in 0 50
XBOARD in rfin src lsgnd board f0={f0}
VLS lsgnd 0 0
XLT vdd out tank_inductor f0={f0}
XMIX out mixer_gm
CBLOCK out port2 1u
R2 port2 emf2 50
V2 emf2 0 dc 0 ac 1
XDUT rfin src out iref band l5 en trim0 trim1 trim2 vdd 0 lna_core

.include benches/isolation_sweep.sp
.end
