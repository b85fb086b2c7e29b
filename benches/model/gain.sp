* klaro-lna model check: gain of the whole amplifier on the transistors, in the standard fixture
.include header.spice
.include cells.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50
.include benches/model/sweep.sp
.end
