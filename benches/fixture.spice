* klaro-lna fixture: BAND and L5 drive, board, tank inductor, mixer load and the IP
* A deck adds its own supply VDD and its own source into node in, and sets the params band, l5 and f0.
* kbond couples the RFIN bond wire to Ls; the coupling record sweeps it.
.param kbond=0

* BAND follows the supply through 1 kohm, low for L2 and high for L1
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k

* L5 likewise, high for L5 whatever BAND is
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k

XBOARD in rfin src lsgnd board f0={f0} k={kbond}
VLS lsgnd 0 0
XLT vdd out tank_inductor f0={f0}
XMIX out mixer_gm
XDUT rfin src out band l5 vdd 0 klaro_lna

* CHIP ROUTE
* OUT's route to the mixer and to Lt lies outside the IP, so its load stays an estimate of the chip's wiring.
CCHIP_OUT out 0 60f
