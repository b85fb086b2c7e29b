* klaro-lna record: two tones 10.23 MHz either side of one band centre on the transistors, at one level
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
V1 emf mid dc 0 sin(0 {tone} {f0 - 10.23e6})
V2 mid 0 dc 0 sin(0 {tone} {f0 + 10.23e6})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames
tran 20p 125n 0 20p
let v_out = v(out)
let v_emf = v(emf)
wrdata twotone.dat v_out v_emf
.endc
.end
