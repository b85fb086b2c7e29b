* klaro-lna loop: VG of the bias mirror after a small current step into VG, from the operating point
* ngspice names the core's inner net VG xcore.vg once it expands the core, and a bench element on that name
* joins it, so the deck joins lna_core and bias_ref itself as klaro_lna does, with the same estimated wire loads.
* VG is read ahead of the gate resistor.
.include benches/board.spice
.param band=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 emf 0 0
RS emf in 50

* BAND, BOARD AND LOADS
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
XBOARD in rfin src lsgnd board f0={f0}
VLS lsgnd 0 0
XLT vdd out tank_inductor f0={f0}
XMIX out mixer_gm

* CORE AND REFERENCE
XCORE rfin src out iref band vdd 0 lna_core
XREF iref vdd 0 bias_ref
CW_RFIN rfin 0 40f
CW_SRC src 0 40f
CW_OUT out 0 60f
CW_IREF iref 0 15f

* STEP
* 2 uA into VG, about 2% of the replica's current, with a 1 ns edge at 30 ns.
ISTEP 0 xcore.vg pwl(0 0 30n 0 31n 2u)
.save v(xcore.vg)

.control
set wr_singlescale
set wr_vecnames

* L2
tran 0.1n 300n 0 0.1n
let v_vg = v(xcore.vg)
wrdata loop_l2.dat v_vg

* L1
alterparam band=1
alterparam f0=1.57542e9
reset
tran 0.1n 300n 0 0.1n
let v_vg = v(xcore.vg)
wrdata loop_l1.dat v_vg
.endc
.end
