* klaro-lna record: one mode change at run time, with a tone at the centre of the band that follows it
* The modes script runs a copy for each change, with this .param line rewritten.
.param band=0 l5=0 en=1 band_next=1 l5_next=0 en_next=1 f0=1.57542e9
.include header.spice
.include cells.spice
.include benches/board.spice
.include benches/fixture.spice
.param t_switch=1u
* Trapezoidal integration, as in the function bench, because gear damps the tank's tone.
.options klu method=trap
VDD vdd 0 {vdd}
V1 emf 0 dc 0 sin(0 1m {f0})
RS emf in 50

* PINS
* Each pin follows the supply through 1 kohm and steps with a 1 ns edge at t_switch. The trim code is 100.
VBANDSTEP bandstep 0 pwl(0 {band} {t_switch} {band} {t_switch + 1n} {band_next})
BBAND bandsrc 0 v = v(vdd) * v(bandstep)
RBAND bandsrc band 1k
VL5STEP l5step 0 pwl(0 {l5} {t_switch} {l5} {t_switch + 1n} {l5_next})
BL5 l5src 0 v = v(vdd) * v(l5step)
RL5 l5src l5 1k
VENSTEP enstep 0 pwl(0 {en} {t_switch} {en} {t_switch + 1n} {en_next})
BEN ensrc 0 v = v(vdd) * v(enstep)
REN ensrc en 1k
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 vdd 1k

.control
set wr_singlescale
set wr_vecnames
save out emf
tran 25p 6u 0 25p
let v_out = v(out)
let v_emf = v(emf)
wrdata modes.dat v_out v_emf
.endc
.end
