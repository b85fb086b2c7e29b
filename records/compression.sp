* klaro-lna record: one tone at each band centre on the model, from -40 to 0 dBm in 2 dB steps
* The EMF amplitude for an available power P in dBm is sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
.include header.spice
.include fit.spice
.include model/klaro_lna.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/fixture.spice
.param band=0 l5=0 f0=1.2276e9 tone=1m
.options method=trap
VDD vdd 0 {vdd}
V1 emf 0 dc 0 sin(0 {tone} {f0})
RS emf in 50

.control
set wr_singlescale
set wr_vecnames

* L2
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 50n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata compression_l2_{$level}.dat v_out v_emf
  destroy all
end

* L1
alterparam band=1
alterparam f0=1.57542e9
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 50n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata compression_l1_{$level}.dat v_out v_emf
  destroy all
end

* L5
alterparam band=0
alterparam l5=1
alterparam f0=1.17645e9
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(0.4 * exp($level * 0.230258509))
  alterparam tone = $&amplitude
  reset
  tran 20p 50n 0 20p
  let v_out = v(out)
  let v_emf = v(emf)
  wrdata compression_l5_{$level}.dat v_out v_emf
  destroy all
end
.endc
.end
