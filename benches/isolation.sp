* lna_core alone: reverse transmission from the mixer input to the board input in each band state
* The reference current comes from the bench. Both ports see 50 ohm, so S12 = 2 v(in) for 1 V behind port 2.
.include benches/board.spice
.param band=0 f0=1.2276e9
VDD vdd 0 {vdd}
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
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
XDUT rfin src out iref band vdd 0 lna_core

.control
set wr_singlescale
set wr_vecnames

* L2
ac lin 21 1.21737e9 1.23783e9
let s12_re = real(2*v(in))
let s12_im = imag(2*v(in))
wrdata isolation_l2.dat s12_re s12_im

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
ac lin 21 1.56519e9 1.58565e9
let s12_re = real(2*v(in))
let s12_im = imag(2*v(in))
wrdata isolation_l1.dat s12_re s12_im
.endc
.end
