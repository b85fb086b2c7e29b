* lna_input alone: input impedance at RFIN with SRC on the bond wire, at each band's design current
.include benches/board.spice
.param band=0 l5=0 en=1 f0=1.2276e9 idesign=4.6m
VDD vdd 0 {vdd}
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k
EEN ensrc 0 vdd 0 {en}
REN ensrc en 1k

* BIAS
* VCAS comes from two long diodes at 10 uA as in bias_mirror. VG comes from a servo that holds the stage at the
* band's design current in the operating point, and whose 1 F integrator makes VG an AC ground. VG is bounded
* to 0 to 1.2 V, because the gate tunnelling of M1 offers the servo a second solution tens of volts below ground.
IVCAS vdd vcas 10u
XDV1 vcas vcas vcasmid 0 sg13_lv_nmos w=3.5u l=2u ng=1
XDV2 vcasmid vcasmid 0 0 sg13_lv_nmos w=3.5u l=2u ng=1
VSTAGE vdd out 0
BSERVO 0 servo I = {idesign} - i(vstage)
RSERVO servo 0 1meg
CSERVO servo 0 1
BVG vg 0 V = 0.6 + 0.6*tanh((v(servo) - 0.6)/0.6)

* DEVICE
* 1 A into RFIN, so v(rfin) is the input impedance.
IIN 0 rfin dc 0 ac 1
XDUT rfin vg vcas band l5 en src out vdd 0 lna_input
XLS src 0 bond_wire f0={f0}

.control
set wr_singlescale
set wr_vecnames

* L2
op
let i_op = i(vstage)
set i_op = $&i_op
ac lin 21 1.21737e9 1.23783e9
let z_re = real(v(rfin))
let z_im = imag(v(rfin))
let i_stage = 0*real(frequency) + $i_op
wrdata input_l2.dat z_re z_im i_stage

* L1
alterparam band=1
alterparam f0=1.57542e9
alterparam idesign=2.5m
reset
op
let i_op = i(vstage)
set i_op = $&i_op
ac lin 21 1.56519e9 1.58565e9
let z_re = real(v(rfin))
let z_im = imag(v(rfin))
let i_stage = 0*real(frequency) + $i_op
wrdata input_l1.dat z_re z_im i_stage

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
alterparam idesign=4.85m
reset
op
let i_op = i(vstage)
set i_op = $&i_op
ac lin 21 1.16622e9 1.18668e9
let z_re = real(v(rfin))
let z_im = imag(v(rfin))
let i_stage = 0*real(frequency) + $i_op
wrdata input_l5.dat z_re z_im i_stage
.endc
.end
