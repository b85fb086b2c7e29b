* klaro-lna model check: gain of the fitted model, in the standard fixture
* fit.spice holds the .model line that the fit wrote. model/klaro_lna.spice puts the model behind the IP's pins.
.include header.spice
.include fit.spice
.include model/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50
.include benches/model/sweep.sp
.end
