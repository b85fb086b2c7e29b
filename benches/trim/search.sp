* klaro-lna trim search: gain from the source EMF at each of the eight trim codes, 21 points across +-5% of each
* band centre
.include header.spice
.include cells.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9
VDD vdd 0 {vdd}
V1 emf 0 dc 0 ac 1
RS emf in 50

.control
set wr_singlescale
set wr_vecnames
save out

* L2
foreach t2 0 1
foreach t1 0 1
foreach t0 0 1
alterparam trim2=$t2
alterparam trim1=$t1
alterparam trim0=$t0
reset
ac lin 21 1.16622e9 1.28898e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata trim_l2_{$t2}{$t1}{$t0}.dat gain_re gain_im
destroy all
end
end
end

* L1
alterparam band=1
alterparam f0=1.57542e9
foreach t2 0 1
foreach t1 0 1
foreach t0 0 1
alterparam trim2=$t2
alterparam trim1=$t1
alterparam trim0=$t0
reset
ac lin 21 1.496649e9 1.654191e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata trim_l1_{$t2}{$t1}{$t0}.dat gain_re gain_im
destroy all
end
end
end

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
foreach t2 0 1
foreach t1 0 1
foreach t0 0 1
alterparam trim2=$t2
alterparam trim1=$t1
alterparam trim0=$t0
reset
ac lin 21 1.1176275e9 1.2352725e9
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata trim_l5_{$t2}{$t1}{$t0}.dat gain_re gain_im
destroy all
end
end
end
.endc
.end
