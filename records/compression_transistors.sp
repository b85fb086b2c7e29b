* klaro-lna record: one tone at one band centre on the transistors, at one level
* The records script runs a copy for each band and level, with this .param line rewritten.
.param band=0 l5=0 f0=1.2276e9 level=-35
.include header.spice
.include cells.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param tone={sqrt(0.4 * pwr(10, level / 10))}
* Trapezoidal at 20 ps, as the iip3 bench, because gear damps the tank's tone.
.options klu method=trap
VDD vdd 0 {vdd}
V1 emf 0 dc 0 sin(0 {tone} {f0})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames
tran 20p 50n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata compression.dat v_out v_emf
.endc
.end
