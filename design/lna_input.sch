v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 80 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 4960 120 0 0 {name=p2 lab=SRC}
C {opin.sym} 4960 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 80 -20 0 0 {name=p4 lab=VG}
C {ipin.sym} 80 -100 0 0 {name=p5 lab=VCAS}
C {ipin.sym} 80 620 0 0 {name=p6 lab=BAND}
C {iopin.sym} 80 680 0 1 {name=p7 lab=VDD}
C {iopin.sym} 80 1200 0 1 {name=p8 lab=VSS}
C {ipin.sym} 80 800 0 0 {name=p9 lab=L5}
C {ipin.sym} 80 560 0 0 {name=p10 lab=EN}
T {INPUT PAIR} 960 -380 0 0 0.4 0.4 {}
T {M2_1 to M2_20: same unit as M1, each pair shares its diffusion} 960 -310 0 0 0.2 0.2 {}
T {M1_1 to M1_20: 20 units bring the 40 ohm rgo of one unit down to 2 ohm in parallel.
300 um at 4.6 mA holds the real part of the L2 match.} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=M2_1 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=M1_1 w=15u l=0.13u ng=6 rfmode=1}
N 1020 -190 1020 -240 {lab=OUT}
N 980 -160 980 -100 {lab=VCAS}
N 1020 -130 1020 -60 {lab=CASC}
N 1020 -60 1020 -30 {lab=CASC}
N 980 0 980 80 {lab=RFIN}
N 1020 30 1020 120 {lab=SRC}
N 1020 -160 1090 -160 {lab=VSS}
C {lab_pin.sym} 1090 -160 0 1 {name=l1 lab=VSS}
N 1020 0 1090 0 {lab=VSS}
C {lab_pin.sym} 1090 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M2_2 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 0 0 0 {name=M1_2 w=15u l=0.13u ng=6 rfmode=1}
N 1220 -190 1220 -240 {lab=OUT}
N 1180 -160 1180 -100 {lab=VCAS}
N 1220 -130 1220 -60 {lab=CASC}
N 1220 -60 1220 -30 {lab=CASC}
N 1180 0 1180 80 {lab=RFIN}
N 1220 30 1220 120 {lab=SRC}
N 1220 -160 1290 -160 {lab=VSS}
C {lab_pin.sym} 1290 -160 0 1 {name=l3 lab=VSS}
N 1220 0 1290 0 {lab=VSS}
C {lab_pin.sym} 1290 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=M2_3 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 0 0 0 {name=M1_3 w=15u l=0.13u ng=6 rfmode=1}
N 1420 -190 1420 -240 {lab=OUT}
N 1380 -160 1380 -100 {lab=VCAS}
N 1420 -130 1420 -60 {lab=CASC}
N 1420 -60 1420 -30 {lab=CASC}
N 1380 0 1380 80 {lab=RFIN}
N 1420 30 1420 120 {lab=SRC}
N 1420 -160 1490 -160 {lab=VSS}
C {lab_pin.sym} 1490 -160 0 1 {name=l5 lab=VSS}
N 1420 0 1490 0 {lab=VSS}
C {lab_pin.sym} 1490 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=M2_4 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 0 0 0 {name=M1_4 w=15u l=0.13u ng=6 rfmode=1}
N 1620 -190 1620 -240 {lab=OUT}
N 1580 -160 1580 -100 {lab=VCAS}
N 1620 -130 1620 -60 {lab=CASC}
N 1620 -60 1620 -30 {lab=CASC}
N 1580 0 1580 80 {lab=RFIN}
N 1620 30 1620 120 {lab=SRC}
N 1620 -160 1690 -160 {lab=VSS}
C {lab_pin.sym} 1690 -160 0 1 {name=l7 lab=VSS}
N 1620 0 1690 0 {lab=VSS}
C {lab_pin.sym} 1690 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=M2_5 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 0 0 0 {name=M1_5 w=15u l=0.13u ng=6 rfmode=1}
N 1820 -190 1820 -240 {lab=OUT}
N 1780 -160 1780 -100 {lab=VCAS}
N 1820 -130 1820 -60 {lab=CASC}
N 1820 -60 1820 -30 {lab=CASC}
N 1780 0 1780 80 {lab=RFIN}
N 1820 30 1820 120 {lab=SRC}
N 1820 -160 1890 -160 {lab=VSS}
C {lab_pin.sym} 1890 -160 0 1 {name=l9 lab=VSS}
N 1820 0 1890 0 {lab=VSS}
C {lab_pin.sym} 1890 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=M2_6 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 0 0 0 {name=M1_6 w=15u l=0.13u ng=6 rfmode=1}
N 2020 -190 2020 -240 {lab=OUT}
N 1980 -160 1980 -100 {lab=VCAS}
N 2020 -130 2020 -60 {lab=CASC}
N 2020 -60 2020 -30 {lab=CASC}
N 1980 0 1980 80 {lab=RFIN}
N 2020 30 2020 120 {lab=SRC}
N 2020 -160 2090 -160 {lab=VSS}
C {lab_pin.sym} 2090 -160 0 1 {name=l11 lab=VSS}
N 2020 0 2090 0 {lab=VSS}
C {lab_pin.sym} 2090 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -160 0 0 {name=M2_7 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 0 0 0 {name=M1_7 w=15u l=0.13u ng=6 rfmode=1}
N 2220 -190 2220 -240 {lab=OUT}
N 2180 -160 2180 -100 {lab=VCAS}
N 2220 -130 2220 -60 {lab=CASC}
N 2220 -60 2220 -30 {lab=CASC}
N 2180 0 2180 80 {lab=RFIN}
N 2220 30 2220 120 {lab=SRC}
N 2220 -160 2290 -160 {lab=VSS}
C {lab_pin.sym} 2290 -160 0 1 {name=l13 lab=VSS}
N 2220 0 2290 0 {lab=VSS}
C {lab_pin.sym} 2290 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=M2_8 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 0 0 0 {name=M1_8 w=15u l=0.13u ng=6 rfmode=1}
N 2420 -190 2420 -240 {lab=OUT}
N 2380 -160 2380 -100 {lab=VCAS}
N 2420 -130 2420 -60 {lab=CASC}
N 2420 -60 2420 -30 {lab=CASC}
N 2380 0 2380 80 {lab=RFIN}
N 2420 30 2420 120 {lab=SRC}
N 2420 -160 2490 -160 {lab=VSS}
C {lab_pin.sym} 2490 -160 0 1 {name=l15 lab=VSS}
N 2420 0 2490 0 {lab=VSS}
C {lab_pin.sym} 2490 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -160 0 0 {name=M2_9 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2600 0 0 0 {name=M1_9 w=15u l=0.13u ng=6 rfmode=1}
N 2620 -190 2620 -240 {lab=OUT}
N 2580 -160 2580 -100 {lab=VCAS}
N 2620 -130 2620 -60 {lab=CASC}
N 2620 -60 2620 -30 {lab=CASC}
N 2580 0 2580 80 {lab=RFIN}
N 2620 30 2620 120 {lab=SRC}
N 2620 -160 2690 -160 {lab=VSS}
C {lab_pin.sym} 2690 -160 0 1 {name=l17 lab=VSS}
N 2620 0 2690 0 {lab=VSS}
C {lab_pin.sym} 2690 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -160 0 0 {name=M2_10 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 0 0 0 {name=M1_10 w=15u l=0.13u ng=6 rfmode=1}
N 2820 -190 2820 -240 {lab=OUT}
N 2780 -160 2780 -100 {lab=VCAS}
N 2820 -130 2820 -60 {lab=CASC}
N 2820 -60 2820 -30 {lab=CASC}
N 2780 0 2780 80 {lab=RFIN}
N 2820 30 2820 120 {lab=SRC}
N 2820 -160 2890 -160 {lab=VSS}
C {lab_pin.sym} 2890 -160 0 1 {name=l19 lab=VSS}
N 2820 0 2890 0 {lab=VSS}
C {lab_pin.sym} 2890 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -160 0 0 {name=M2_11 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3000 0 0 0 {name=M1_11 w=15u l=0.13u ng=6 rfmode=1}
N 3020 -190 3020 -240 {lab=OUT}
N 2980 -160 2980 -100 {lab=VCAS}
N 3020 -130 3020 -60 {lab=CASC}
N 3020 -60 3020 -30 {lab=CASC}
N 2980 0 2980 80 {lab=RFIN}
N 3020 30 3020 120 {lab=SRC}
N 3020 -160 3090 -160 {lab=VSS}
C {lab_pin.sym} 3090 -160 0 1 {name=l21 lab=VSS}
N 3020 0 3090 0 {lab=VSS}
C {lab_pin.sym} 3090 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -160 0 0 {name=M2_12 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3200 0 0 0 {name=M1_12 w=15u l=0.13u ng=6 rfmode=1}
N 3220 -190 3220 -240 {lab=OUT}
N 3180 -160 3180 -100 {lab=VCAS}
N 3220 -130 3220 -60 {lab=CASC}
N 3220 -60 3220 -30 {lab=CASC}
N 3180 0 3180 80 {lab=RFIN}
N 3220 30 3220 120 {lab=SRC}
N 3220 -160 3290 -160 {lab=VSS}
C {lab_pin.sym} 3290 -160 0 1 {name=l23 lab=VSS}
N 3220 0 3290 0 {lab=VSS}
C {lab_pin.sym} 3290 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -160 0 0 {name=M2_13 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3400 0 0 0 {name=M1_13 w=15u l=0.13u ng=6 rfmode=1}
N 3420 -190 3420 -240 {lab=OUT}
N 3380 -160 3380 -100 {lab=VCAS}
N 3420 -130 3420 -60 {lab=CASC}
N 3420 -60 3420 -30 {lab=CASC}
N 3380 0 3380 80 {lab=RFIN}
N 3420 30 3420 120 {lab=SRC}
N 3420 -160 3490 -160 {lab=VSS}
C {lab_pin.sym} 3490 -160 0 1 {name=l25 lab=VSS}
N 3420 0 3490 0 {lab=VSS}
C {lab_pin.sym} 3490 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -160 0 0 {name=M2_14 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3600 0 0 0 {name=M1_14 w=15u l=0.13u ng=6 rfmode=1}
N 3620 -190 3620 -240 {lab=OUT}
N 3580 -160 3580 -100 {lab=VCAS}
N 3620 -130 3620 -60 {lab=CASC}
N 3620 -60 3620 -30 {lab=CASC}
N 3580 0 3580 80 {lab=RFIN}
N 3620 30 3620 120 {lab=SRC}
N 3620 -160 3690 -160 {lab=VSS}
C {lab_pin.sym} 3690 -160 0 1 {name=l27 lab=VSS}
N 3620 0 3690 0 {lab=VSS}
C {lab_pin.sym} 3690 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -160 0 0 {name=M2_15 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3800 0 0 0 {name=M1_15 w=15u l=0.13u ng=6 rfmode=1}
N 3820 -190 3820 -240 {lab=OUT}
N 3780 -160 3780 -100 {lab=VCAS}
N 3820 -130 3820 -60 {lab=CASC}
N 3820 -60 3820 -30 {lab=CASC}
N 3780 0 3780 80 {lab=RFIN}
N 3820 30 3820 120 {lab=SRC}
N 3820 -160 3890 -160 {lab=VSS}
C {lab_pin.sym} 3890 -160 0 1 {name=l29 lab=VSS}
N 3820 0 3890 0 {lab=VSS}
C {lab_pin.sym} 3890 0 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -160 0 0 {name=M2_16 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4000 0 0 0 {name=M1_16 w=15u l=0.13u ng=6 rfmode=1}
N 4020 -190 4020 -240 {lab=OUT}
N 3980 -160 3980 -100 {lab=VCAS}
N 4020 -130 4020 -60 {lab=CASC}
N 4020 -60 4020 -30 {lab=CASC}
N 3980 0 3980 80 {lab=RFIN}
N 4020 30 4020 120 {lab=SRC}
N 4020 -160 4090 -160 {lab=VSS}
C {lab_pin.sym} 4090 -160 0 1 {name=l31 lab=VSS}
N 4020 0 4090 0 {lab=VSS}
C {lab_pin.sym} 4090 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -160 0 0 {name=M2_17 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4200 0 0 0 {name=M1_17 w=15u l=0.13u ng=6 rfmode=1}
N 4220 -190 4220 -240 {lab=OUT}
N 4180 -160 4180 -100 {lab=VCAS}
N 4220 -130 4220 -60 {lab=CASC}
N 4220 -60 4220 -30 {lab=CASC}
N 4180 0 4180 80 {lab=RFIN}
N 4220 30 4220 120 {lab=SRC}
N 4220 -160 4290 -160 {lab=VSS}
C {lab_pin.sym} 4290 -160 0 1 {name=l33 lab=VSS}
N 4220 0 4290 0 {lab=VSS}
C {lab_pin.sym} 4290 0 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -160 0 0 {name=M2_18 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 0 0 0 {name=M1_18 w=15u l=0.13u ng=6 rfmode=1}
N 4420 -190 4420 -240 {lab=OUT}
N 4380 -160 4380 -100 {lab=VCAS}
N 4420 -130 4420 -60 {lab=CASC}
N 4420 -60 4420 -30 {lab=CASC}
N 4380 0 4380 80 {lab=RFIN}
N 4420 30 4420 120 {lab=SRC}
N 4420 -160 4490 -160 {lab=VSS}
C {lab_pin.sym} 4490 -160 0 1 {name=l35 lab=VSS}
N 4420 0 4490 0 {lab=VSS}
C {lab_pin.sym} 4490 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -160 0 0 {name=M2_19 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4600 0 0 0 {name=M1_19 w=15u l=0.13u ng=6 rfmode=1}
N 4620 -190 4620 -240 {lab=OUT}
N 4580 -160 4580 -100 {lab=VCAS}
N 4620 -130 4620 -60 {lab=CASC}
N 4620 -60 4620 -30 {lab=CASC}
N 4580 0 4580 80 {lab=RFIN}
N 4620 30 4620 120 {lab=SRC}
N 4620 -160 4690 -160 {lab=VSS}
C {lab_pin.sym} 4690 -160 0 1 {name=l37 lab=VSS}
N 4620 0 4690 0 {lab=VSS}
C {lab_pin.sym} 4690 0 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -160 0 0 {name=M2_20 w=15u l=0.13u ng=6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4800 0 0 0 {name=M1_20 w=15u l=0.13u ng=6 rfmode=1}
N 4820 -190 4820 -240 {lab=OUT}
N 4780 -160 4780 -100 {lab=VCAS}
N 4820 -130 4820 -60 {lab=CASC}
N 4820 -60 4820 -30 {lab=CASC}
N 4780 0 4780 80 {lab=RFIN}
N 4820 30 4820 120 {lab=SRC}
N 4820 -160 4890 -160 {lab=VSS}
C {lab_pin.sym} 4890 -160 0 1 {name=l39 lab=VSS}
N 4820 0 4890 0 {lab=VSS}
C {lab_pin.sym} 4890 0 0 1 {name=l40 lab=VSS}
N 1020 -240 1220 -240 {lab=OUT}
N 1220 -240 1420 -240 {lab=OUT}
N 1420 -240 1620 -240 {lab=OUT}
N 1620 -240 1820 -240 {lab=OUT}
N 1820 -240 2020 -240 {lab=OUT}
N 2020 -240 2220 -240 {lab=OUT}
N 2220 -240 2420 -240 {lab=OUT}
N 2420 -240 2620 -240 {lab=OUT}
N 2620 -240 2820 -240 {lab=OUT}
N 2820 -240 3020 -240 {lab=OUT}
N 3020 -240 3220 -240 {lab=OUT}
N 3220 -240 3420 -240 {lab=OUT}
N 3420 -240 3620 -240 {lab=OUT}
N 3620 -240 3820 -240 {lab=OUT}
N 3820 -240 4020 -240 {lab=OUT}
N 4020 -240 4220 -240 {lab=OUT}
N 4220 -240 4420 -240 {lab=OUT}
N 4420 -240 4620 -240 {lab=OUT}
N 4620 -240 4820 -240 {lab=OUT}
N 4820 -240 4960 -240 {lab=OUT}
N 1020 -60 1220 -60 {lab=CASC}
N 1220 -60 1420 -60 {lab=CASC}
N 1420 -60 1620 -60 {lab=CASC}
N 1620 -60 1820 -60 {lab=CASC}
N 1820 -60 2020 -60 {lab=CASC}
N 2020 -60 2220 -60 {lab=CASC}
N 2220 -60 2420 -60 {lab=CASC}
N 2420 -60 2620 -60 {lab=CASC}
N 2620 -60 2820 -60 {lab=CASC}
N 2820 -60 3020 -60 {lab=CASC}
N 3020 -60 3220 -60 {lab=CASC}
N 3220 -60 3420 -60 {lab=CASC}
N 3420 -60 3620 -60 {lab=CASC}
N 3620 -60 3820 -60 {lab=CASC}
N 3820 -60 4020 -60 {lab=CASC}
N 4020 -60 4220 -60 {lab=CASC}
N 4220 -60 4420 -60 {lab=CASC}
N 4420 -60 4620 -60 {lab=CASC}
N 4620 -60 4820 -60 {lab=CASC}
C {lab_wire.sym} 1100 -60 0 0 {name=l41 lab=CASC}
N 80 -100 860 -100 {lab=VCAS}
N 860 -100 980 -100 {lab=VCAS}
N 980 -100 1180 -100 {lab=VCAS}
N 1180 -100 1380 -100 {lab=VCAS}
N 1380 -100 1580 -100 {lab=VCAS}
N 1580 -100 1780 -100 {lab=VCAS}
N 1780 -100 1980 -100 {lab=VCAS}
N 1980 -100 2180 -100 {lab=VCAS}
N 2180 -100 2380 -100 {lab=VCAS}
N 2380 -100 2580 -100 {lab=VCAS}
N 2580 -100 2780 -100 {lab=VCAS}
N 2780 -100 2980 -100 {lab=VCAS}
N 2980 -100 3180 -100 {lab=VCAS}
N 3180 -100 3380 -100 {lab=VCAS}
N 3380 -100 3580 -100 {lab=VCAS}
N 3580 -100 3780 -100 {lab=VCAS}
N 3780 -100 3980 -100 {lab=VCAS}
N 3980 -100 4180 -100 {lab=VCAS}
N 4180 -100 4380 -100 {lab=VCAS}
N 4380 -100 4580 -100 {lab=VCAS}
N 4580 -100 4780 -100 {lab=VCAS}
N 80 80 480 80 {lab=RFIN}
N 480 80 700 80 {lab=RFIN}
N 700 80 980 80 {lab=RFIN}
N 980 80 1180 80 {lab=RFIN}
N 1180 80 1380 80 {lab=RFIN}
N 1380 80 1580 80 {lab=RFIN}
N 1580 80 1780 80 {lab=RFIN}
N 1780 80 1980 80 {lab=RFIN}
N 1980 80 2180 80 {lab=RFIN}
N 2180 80 2380 80 {lab=RFIN}
N 2380 80 2580 80 {lab=RFIN}
N 2580 80 2780 80 {lab=RFIN}
N 2780 80 2980 80 {lab=RFIN}
N 2980 80 3180 80 {lab=RFIN}
N 3180 80 3380 80 {lab=RFIN}
N 3380 80 3580 80 {lab=RFIN}
N 3580 80 3780 80 {lab=RFIN}
N 3780 80 3980 80 {lab=RFIN}
N 3980 80 4180 80 {lab=RFIN}
N 4180 80 4380 80 {lab=RFIN}
N 4380 80 4580 80 {lab=RFIN}
N 4580 80 4780 80 {lab=RFIN}
N 900 120 1020 120 {lab=SRC}
N 1020 120 1220 120 {lab=SRC}
N 1220 120 1420 120 {lab=SRC}
N 1420 120 1620 120 {lab=SRC}
N 1620 120 1820 120 {lab=SRC}
N 1820 120 2020 120 {lab=SRC}
N 2020 120 2220 120 {lab=SRC}
N 2220 120 2420 120 {lab=SRC}
N 2420 120 2620 120 {lab=SRC}
N 2620 120 2820 120 {lab=SRC}
N 2820 120 3020 120 {lab=SRC}
N 3020 120 3220 120 {lab=SRC}
N 3220 120 3420 120 {lab=SRC}
N 3420 120 3620 120 {lab=SRC}
N 3620 120 3820 120 {lab=SRC}
N 3820 120 4020 120 {lab=SRC}
N 4020 120 4220 120 {lab=SRC}
N 4220 120 4420 120 {lab=SRC}
N 4420 120 4620 120 {lab=SRC}
N 4620 120 4820 120 {lab=SRC}
N 4820 120 4960 120 {lab=SRC}
T {GATE BIAS} 300 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 860 -70 0 0 {name=CCAS w=50u l=50u}
N 860 -40 860 -20 {lab=VSS}
C {lab_pin.sym} 860 -20 0 1 {name=l42 lab=VSS}
T {CCAS holds VCAS at RF ground} 600 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 10 0 0 {name=RG w=0.5u l=38u b=0 body=VSS}
N 80 -20 700 -20 {lab=VG}
N 700 40 700 80 {lab=RFIN}
T {RG: 20 kohm is quiet next to 50 ohm and
gives 1 us with the 47 pF board DC block} 340 10 0 0 0.2 0.2 {}
T {CEXT BANK} 300 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 480 180 0 0 {name=CSW w=19.6u l=19.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 280 0 0 {name=MSW w=160u l=0.13u ng=32}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 190 0 0 {name=MPU w=0.5u l=2u ng=1}
N 480 80 480 150 {lab=RFIN}
N 480 210 480 230 {lab=XSW}
N 480 230 480 250 {lab=XSW}
N 240 220 240 230 {lab=XSW}
N 240 230 480 230 {lab=XSW}
C {lab_wire.sym} 420 230 0 0 {name=l43 lab=XSW}
N 480 310 480 400 {lab=SRC}
N 480 400 900 400 {lab=SRC}
N 900 400 900 120 {lab=SRC}
N 440 280 420 280 {lab=SEL1}
C {lab_pin.sym} 420 280 0 0 {name=l44 lab=SEL1}
N 480 280 550 280 {lab=VSS}
C {lab_pin.sym} 550 280 0 1 {name=l45 lab=VSS}
N 240 160 240 130 {lab=VDD}
C {lab_pin.sym} 240 130 0 0 {name=l46 lab=VDD}
N 240 190 310 190 {lab=VDD}
C {lab_pin.sym} 310 190 0 1 {name=l47 lab=VDD}
N 200 190 180 190 {lab=SEL1}
C {lab_pin.sym} 180 190 0 0 {name=l48 lab=SEL1}
T {MPU: weak pull-up keeps
XSW near VDD in L1} 100 260 0 0 0.2 0.2 {}
T {CSW: switched Cext, on in L2, and L5 (4.2% below L2) matches on it
with its own current. 19.6 um sets the L2 match with Lg 13.2 nH.} 540 160 0 0 0.2 0.2 {}
T {MSW: Ron 6 ohm, about 1/37 of 1/(w Csw) in L2 and L5} 560 320 0 0 0.2 0.2 {}
T {DECODER} 80 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MPL w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MNL w=1u l=0.13u ng=1}
N 80 800 150 800 {lab=L5}
N 180 740 150 740 {lab=L5}
N 150 740 150 800 {lab=L5}
N 150 800 150 860 {lab=L5}
N 150 860 180 860 {lab=L5}
N 220 770 220 800 {lab=L5B}
N 220 800 220 830 {lab=L5B}
N 220 800 320 800 {lab=L5B}
N 320 800 320 860 {lab=L5B}
N 320 860 440 860 {lab=L5B}
C {lab_wire.sym} 280 800 0 0 {name=l49 lab=L5B}
N 220 710 220 680 {lab=VDD}
N 220 740 280 740 {lab=VDD}
N 280 740 280 680 {lab=VDD}
N 220 890 220 1200 {lab=VSS}
N 220 860 280 860 {lab=VSS}
N 280 860 280 1200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 740 0 0 {name=MNANDPA w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=MNANDPB w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 740 0 0 {name=MNANDPC w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 860 0 0 {name=MNANDNB w=3u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MNANDNA w=3u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1100 0 0 {name=MNANDNC w=3u l=0.13u ng=1}
N 80 620 400 620 {lab=BAND}
N 400 620 400 740 {lab=BAND}
N 400 740 440 740 {lab=BAND}
N 440 980 420 980 {lab=BAND}
C {lab_pin.sym} 420 980 0 0 {name=l53 lab=BAND}
N 600 740 580 740 {lab=L5B}
C {lab_pin.sym} 580 740 0 0 {name=l50 lab=L5B}
N 80 560 740 560 {lab=EN}
N 740 560 740 740 {lab=EN}
N 740 740 760 740 {lab=EN}
N 440 1100 420 1100 {lab=EN}
C {lab_pin.sym} 420 1100 0 0 {name=l54 lab=EN}
N 480 770 480 800 {lab=SEL1}
N 640 770 640 800 {lab=SEL1}
N 800 770 800 800 {lab=SEL1}
N 480 800 640 800 {lab=SEL1}
N 480 800 480 830 {lab=SEL1}
N 640 800 800 800 {lab=SEL1}
N 800 800 920 800 {lab=SEL1}
C {lab_pin.sym} 920 800 0 1 {name=l51 lab=SEL1}
N 480 890 480 950 {lab=NANDMID}
C {lab_wire.sym} 480 920 0 1 {name=l52 lab=NANDMID}
N 480 1010 480 1070 {lab=NANDLOW}
C {lab_wire.sym} 480 1040 0 1 {name=l55 lab=NANDLOW}
N 480 710 480 680 {lab=VDD}
N 480 740 540 740 {lab=VDD}
N 540 740 540 680 {lab=VDD}
N 640 710 640 680 {lab=VDD}
N 640 740 700 740 {lab=VDD}
N 700 740 700 680 {lab=VDD}
N 800 710 800 680 {lab=VDD}
N 800 740 860 740 {lab=VDD}
N 860 740 860 680 {lab=VDD}
N 80 680 220 680 {lab=VDD}
N 220 680 280 680 {lab=VDD}
N 280 680 480 680 {lab=VDD}
N 480 680 540 680 {lab=VDD}
N 540 680 640 680 {lab=VDD}
N 640 680 700 680 {lab=VDD}
N 700 680 800 680 {lab=VDD}
N 800 680 860 680 {lab=VDD}
N 480 860 540 860 {lab=VSS}
N 540 860 540 980 {lab=VSS}
N 480 980 540 980 {lab=VSS}
N 540 980 540 1100 {lab=VSS}
N 480 1100 540 1100 {lab=VSS}
N 540 1100 540 1200 {lab=VSS}
N 480 1130 480 1200 {lab=VSS}
N 80 1200 220 1200 {lab=VSS}
N 220 1200 280 1200 {lab=VSS}
N 280 1200 480 1200 {lab=VSS}
N 480 1200 540 1200 {lab=VSS}
T {MPL, MNL: L5 to L5B, the PMOS twice
the NMOS for a threshold near mid-rail} 80 1240 0 0 0.2 0.2 {}
T {SEL1 = NAND3(BAND, L5B, EN), high in L2 and L5,
and high with EN low so that MSW is on and MPU off.
3 um each: the three series NMOS pull down like
1 um, and one PMOS alone holds MSW's gate high.} 940 860 0 0 0.2 0.2 {}
