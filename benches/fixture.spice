* klaro-lna fixture: board, tank inductor, mixer load and the IP
* A deck adds its own supply VDD, its own source into node in and the pin drive of benches/pins.spice, and sets
* the params band, l5 and f0.
* kbond couples the RFIN bond wire to Ls; the coupling record sweeps it.
.param kbond=0

XBOARD in rfin src lsgnd board f0={f0} k={kbond}
VLS lsgnd 0 0
XLT vdd out tank_inductor f0={f0}
XMIX out mixer_gm
XDUT rfin src out band l5 en trim0 trim1 trim2 vdd 0 klaro_lna

* CHIP ROUTE
* OUT's route to the mixer and to Lt lies outside the IP, so its load stays an estimate of the chip's wiring.
CCHIP_OUT out 0 60f
