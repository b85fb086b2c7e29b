* klaro-lna record: two tones 10.23 MHz either side of each band centre on the model, -45 to -10 dBm each
* The run and the window are those of the iip3 bench: the last whole 97.75 ns period of 125 ns.
.include header.spice
.include fit.spice
.include model/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9 tone=1m
.options method=trap
VDD vdd 0 {vdd}
V1 emf mid dc 0 sin(0 {tone} {f0 - 10.23e6})
V2 mid 0 dc 0 sin(0 {tone} {f0 + 10.23e6})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames

* L2
foreach level -45 -40 -35 -30 -25 -20 -15 -10
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 125n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata twotone_l2_{$level}.dat v_out v_emf
  destroy all
end

* L1
alterparam band=1
alterparam f0=1.57542e9
foreach level -45 -40 -35 -30 -25 -20 -15 -10
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 125n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata twotone_l1_{$level}.dat v_out v_emf
  destroy all
end

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
foreach level -45 -40 -35 -30 -25 -20 -15 -10
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 125n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata twotone_l5_{$level}.dat v_out v_emf
  destroy all
end
.endc
.end
