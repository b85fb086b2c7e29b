v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=OUT}
C {ipin.sym} 1720 90 0 0 {name=p2 lab=BAND}
C {ipin.sym} 1480 30 0 0 {name=p3 lab=L5}
C {iopin.sym} 2760 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} 2760 320 0 0 {name=p5 lab=VSS}
C {ipin.sym} 1480 410 0 0 {name=p6 lab=EN}
C {ipin.sym} 1960 830 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} 2600 830 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} 3240 830 0 0 {name=p9 lab=TRIM2}
T {TANK BANK} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=CFIX w=17.65u l=17.65u}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=CSW w=33.6u l=33.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MSW w=600u l=0.13u ng=120}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -30 0 0 {name=MPU w=0.3u l=2u ng=1}
C {sg13g2_pr/cap_cmim.sym} 960 -60 0 0 {name=C5 w=16.6u l=16.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 80 0 0 {name=MSW5 w=200u l=0.13u ng=40}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -30 0 0 {name=MPU5 w=0.3u l=4u ng=1}
N 0 -120 240 -120 {lab=OUT}
N 240 -120 480 -120 {lab=OUT}
N 480 -120 960 -120 {lab=OUT}
N 240 -120 240 -90 {lab=OUT}
N 480 -120 480 -90 {lab=OUT}
N 960 -120 960 -90 {lab=OUT}
N 240 -30 240 320 {lab=VSS}
N 480 -30 480 0 {lab=XT}
N 480 0 480 50 {lab=XT}
N 480 0 740 0 {lab=XT}
C {lab_wire.sym} 600 0 0 0 {name=l1 lab=XT}
N 480 110 480 320 {lab=VSS}
N 480 80 560 80 {lab=VSS}
N 560 80 560 320 {lab=VSS}
N 440 80 400 80 {lab=SEL1}
C {lab_pin.sym} 400 80 0 0 {name=l2 lab=SEL1}
N 700 -30 660 -30 {lab=SEL1}
C {lab_pin.sym} 660 -30 0 0 {name=l3 lab=SEL1}
N 740 -60 740 -200 {lab=VDD}
N 740 -30 800 -30 {lab=VDD}
N 800 -30 800 -200 {lab=VDD}
N 960 -30 960 0 {lab=X5}
N 960 0 960 50 {lab=X5}
N 960 0 1220 0 {lab=X5}
C {lab_wire.sym} 1080 0 0 0 {name=l4 lab=X5}
N 960 110 960 320 {lab=VSS}
N 960 80 1040 80 {lab=VSS}
N 1040 80 1040 320 {lab=VSS}
N 920 80 880 80 {lab=SEL5}
C {lab_pin.sym} 880 80 0 0 {name=l5 lab=SEL5}
N 1180 -30 1140 -30 {lab=SEL5}
C {lab_pin.sym} 1140 -30 0 0 {name=l6 lab=SEL5}
N 1220 -60 1220 -200 {lab=VDD}
N 1220 -30 1280 -30 {lab=VDD}
N 1280 -30 1280 -200 {lab=VDD}
T {CFIX: fixed tank capacitance,
tunes Lt (4.6 nH) to L1 with
the extracted loads and the
trim bank at code 100} 20 10 0 0 0.2 0.2 {}
T {CSW: L2 plate, added in L2
and L5. Sized against the
extracted XT to VSS capacitance} 260 140 0 0 0.2 0.2 {}
T {MSW: Ron about 1 ohm, under
1/(40 w dC) at ss_hot} 560 110 0 0 0.2 0.2 {}
T {MPU: holds XT within 0.13 V of
VDD against switch leakage at
ff hot. Narrow, so that its channel
loads the off plate in L1 less} 560 -290 0 0 0.2 0.2 {}
T {C5: L5 plate, added in L5.
Its off switch stays in
series in L2 and L1} 740 140 0 0 0.2 0.2 {}
T {MSW5: a third of MSW
for a plate a fifth of CSW} 1040 110 0 0 0.2 0.2 {}
T {MPU5: as MPU, on X5, and
longer for a switch a third
of MSW (0.09 V at ff hot)} 1080 -290 0 0 0.2 0.2 {}
T {DECODER} 1480 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -30 0 0 {name=MPL w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 90 0 0 {name=MNL w=1u l=0.13u ng=1}
N 1480 30 1540 30 {lab=L5}
N 1540 -30 1540 30 {lab=L5}
N 1540 30 1540 90 {lab=L5}
N 1540 -30 1580 -30 {lab=L5}
N 1540 90 1580 90 {lab=L5}
N 1620 0 1620 30 {lab=L5B}
N 1620 30 1620 60 {lab=L5B}
N 1620 30 1720 30 {lab=L5B}
C {lab_pin.sym} 1720 30 0 1 {name=l7 lab=L5B}
N 1620 -60 1620 -200 {lab=VDD}
N 1620 -30 1680 -30 {lab=VDD}
N 1680 -30 1680 -200 {lab=VDD}
N 1620 120 1620 320 {lab=VSS}
N 1620 90 1680 90 {lab=VSS}
N 1680 90 1680 320 {lab=VSS}
N 1480 410 1560 410 {lab=EN}
C {lab_pin.sym} 1560 410 0 1 {name=l14 lab=EN}
T {Static gates near
minimum size. EN goes
to every NAND directly,
so no ENB is needed} 1480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -30 0 0 {name=MPNB w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -30 0 0 {name=MPNL w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -30 0 0 {name=MPNE w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 90 0 0 {name=MNNB w=3u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 170 0 0 {name=MNNL w=3u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 250 0 0 {name=MNNE w=3u l=0.13u ng=1}
N 1720 90 1780 90 {lab=BAND}
N 1780 -30 1780 90 {lab=BAND}
N 1780 90 1860 90 {lab=BAND}
N 1820 -60 1820 -200 {lab=VDD}
N 1820 -30 1860 -30 {lab=VDD}
N 1860 -30 1860 -200 {lab=VDD}
N 1980 -60 1980 -200 {lab=VDD}
N 1980 -30 2020 -30 {lab=VDD}
N 2020 -30 2020 -200 {lab=VDD}
N 2140 -60 2140 -200 {lab=VDD}
N 2140 -30 2180 -30 {lab=VDD}
N 2180 -30 2180 -200 {lab=VDD}
N 1940 -30 1900 -30 {lab=L5B}
C {lab_pin.sym} 1900 -30 0 0 {name=l8 lab=L5B}
N 2100 -30 2060 -30 {lab=EN}
C {lab_pin.sym} 2060 -30 0 0 {name=l15 lab=EN}
N 1820 0 1820 30 {lab=SEL1}
N 1980 0 1980 30 {lab=SEL1}
N 2140 0 2140 30 {lab=SEL1}
N 1820 30 1900 30 {lab=SEL1}
N 1900 30 1980 30 {lab=SEL1}
N 1900 30 1900 60 {lab=SEL1}
N 1980 30 2140 30 {lab=SEL1}
N 2140 30 2220 30 {lab=SEL1}
C {lab_pin.sym} 2220 30 0 1 {name=l9 lab=SEL1}
N 1900 120 1900 140 {lab=STACK1}
C {lab_wire.sym} 1900 130 0 0 {name=l10 lab=STACK1}
N 1900 200 1900 220 {lab=STACK2}
C {lab_wire.sym} 1900 210 0 0 {name=l16 lab=STACK2}
N 1900 280 1900 320 {lab=VSS}
N 1900 90 1940 90 {lab=VSS}
N 1940 90 1940 170 {lab=VSS}
N 1900 170 1940 170 {lab=VSS}
N 1940 170 1940 250 {lab=VSS}
N 1900 250 1940 250 {lab=VSS}
N 1940 250 1940 320 {lab=VSS}
N 1860 170 1820 170 {lab=L5B}
C {lab_pin.sym} 1820 170 0 0 {name=l11 lab=L5B}
N 1860 250 1820 250 {lab=EN}
C {lab_pin.sym} 1820 250 0 0 {name=l17 lab=EN}
T {NAND3: SEL1 low only
while BAND, L5B and EN
are all high} 1980 100 0 0 0.2 0.2 {}
T {Series stack at three times
the inverter's NMOS width} 1980 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -30 0 0 {name=MPS w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -30 0 0 {name=MPSE w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 90 0 0 {name=MNS w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 170 0 0 {name=MNSE w=2u l=0.13u ng=1}
N 2380 -30 2340 -30 {lab=L5B}
C {lab_pin.sym} 2340 -30 0 0 {name=l12 lab=L5B}
N 2540 -30 2500 -30 {lab=EN}
C {lab_pin.sym} 2500 -30 0 0 {name=l18 lab=EN}
N 2420 -60 2420 -200 {lab=VDD}
N 2420 -30 2460 -30 {lab=VDD}
N 2460 -30 2460 -200 {lab=VDD}
N 2580 -60 2580 -200 {lab=VDD}
N 2580 -30 2620 -30 {lab=VDD}
N 2620 -30 2620 -200 {lab=VDD}
N 2420 0 2420 30 {lab=SEL5}
N 2580 0 2580 30 {lab=SEL5}
N 2420 30 2500 30 {lab=SEL5}
N 2500 30 2580 30 {lab=SEL5}
N 2500 30 2500 60 {lab=SEL5}
N 2580 30 2660 30 {lab=SEL5}
C {lab_pin.sym} 2660 30 0 1 {name=l13 lab=SEL5}
N 2500 120 2500 140 {lab=STACK5}
C {lab_wire.sym} 2500 130 0 0 {name=l19 lab=STACK5}
N 2500 200 2500 320 {lab=VSS}
N 2500 90 2540 90 {lab=VSS}
N 2540 90 2540 170 {lab=VSS}
N 2500 170 2540 170 {lab=VSS}
N 2540 170 2540 320 {lab=VSS}
N 2460 90 2420 90 {lab=L5B}
C {lab_pin.sym} 2420 90 0 0 {name=l20 lab=L5B}
N 2460 170 2420 170 {lab=EN}
C {lab_pin.sym} 2420 170 0 0 {name=l21 lab=EN}
T {NAND: SEL5 low only
while L5B and EN
are both high} 2580 100 0 0 0.2 0.2 {}
N 740 -200 800 -200 {lab=VDD}
N 800 -200 1220 -200 {lab=VDD}
N 1220 -200 1280 -200 {lab=VDD}
N 1280 -200 1620 -200 {lab=VDD}
N 1620 -200 1680 -200 {lab=VDD}
N 1680 -200 1820 -200 {lab=VDD}
N 1820 -200 1860 -200 {lab=VDD}
N 1860 -200 1980 -200 {lab=VDD}
N 1980 -200 2020 -200 {lab=VDD}
N 2020 -200 2140 -200 {lab=VDD}
N 2140 -200 2180 -200 {lab=VDD}
N 2180 -200 2420 -200 {lab=VDD}
N 2420 -200 2460 -200 {lab=VDD}
N 2460 -200 2580 -200 {lab=VDD}
N 2580 -200 2620 -200 {lab=VDD}
N 2620 -200 2760 -200 {lab=VDD}
N 240 320 480 320 {lab=VSS}
N 480 320 560 320 {lab=VSS}
N 560 320 960 320 {lab=VSS}
N 960 320 1040 320 {lab=VSS}
N 1040 320 1620 320 {lab=VSS}
N 1620 320 1680 320 {lab=VSS}
N 1680 320 1900 320 {lab=VSS}
N 1900 320 1940 320 {lab=VSS}
N 1940 320 2500 320 {lab=VSS}
N 2500 320 2540 320 {lab=VSS}
N 2540 320 2760 320 {lab=VSS}
T {TRIM BANK} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 240 740 0 0 {name=CT0 w=11u l=11u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 880 0 0 {name=MST0 w=70u l=0.13u ng=14}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 770 0 0 {name=MPT0 w=0.3u l=4u ng=1}
N 160 680 240 680 {lab=OUT}
C {lab_pin.sym} 160 680 0 0 {name=l22 lab=OUT}
N 240 680 240 710 {lab=OUT}
N 240 770 240 800 {lab=XT0}
N 240 800 240 850 {lab=XT0}
N 240 800 400 800 {lab=XT0}
C {lab_wire.sym} 300 800 0 0 {name=l23 lab=XT0}
N 240 910 240 1120 {lab=VSS}
N 240 880 300 880 {lab=VSS}
N 300 880 300 1120 {lab=VSS}
N 200 880 160 880 {lab=SELT0}
C {lab_pin.sym} 160 880 0 0 {name=l24 lab=SELT0}
N 360 770 320 770 {lab=SELT0}
C {lab_pin.sym} 320 770 0 0 {name=l25 lab=SELT0}
N 400 740 400 600 {lab=VDD}
N 400 770 440 770 {lab=VDD}
N 440 770 440 600 {lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 720 740 0 0 {name=CT1_1 w=11u l=11u}
C {sg13g2_pr/cap_cmim.sym} 840 740 0 0 {name=CT1_2 w=11u l=11u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MST1 w=140u l=0.13u ng=28}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 770 0 0 {name=MPT1 w=0.3u l=4u ng=1}
N 640 680 720 680 {lab=OUT}
N 720 680 840 680 {lab=OUT}
C {lab_pin.sym} 640 680 0 0 {name=l26 lab=OUT}
N 720 680 720 710 {lab=OUT}
N 840 680 840 710 {lab=OUT}
N 720 770 720 800 {lab=XT1}
N 720 800 720 850 {lab=XT1}
N 840 770 840 800 {lab=XT1}
N 720 800 840 800 {lab=XT1}
N 840 800 1000 800 {lab=XT1}
C {lab_wire.sym} 920 800 0 0 {name=l27 lab=XT1}
N 720 910 720 1120 {lab=VSS}
N 720 880 780 880 {lab=VSS}
N 780 880 780 1120 {lab=VSS}
N 680 880 640 880 {lab=SELT1}
C {lab_pin.sym} 640 880 0 0 {name=l28 lab=SELT1}
N 960 770 920 770 {lab=SELT1}
C {lab_pin.sym} 920 770 0 0 {name=l29 lab=SELT1}
N 1000 740 1000 600 {lab=VDD}
N 1000 770 1040 770 {lab=VDD}
N 1040 770 1040 600 {lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 740 0 0 {name=CT2_1 w=11u l=11u}
C {sg13g2_pr/cap_cmim.sym} 1320 740 0 0 {name=CT2_2 w=11u l=11u}
C {sg13g2_pr/cap_cmim.sym} 1440 740 0 0 {name=CT2_3 w=11u l=11u}
C {sg13g2_pr/cap_cmim.sym} 1560 740 0 0 {name=CT2_4 w=11u l=11u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 880 0 0 {name=MST2 w=280u l=0.13u ng=56}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 770 0 0 {name=MPT2 w=0.3u l=4u ng=1}
N 1120 680 1200 680 {lab=OUT}
N 1200 680 1320 680 {lab=OUT}
N 1320 680 1440 680 {lab=OUT}
N 1440 680 1560 680 {lab=OUT}
C {lab_pin.sym} 1120 680 0 0 {name=l30 lab=OUT}
N 1200 680 1200 710 {lab=OUT}
N 1320 680 1320 710 {lab=OUT}
N 1440 680 1440 710 {lab=OUT}
N 1560 680 1560 710 {lab=OUT}
N 1200 770 1200 800 {lab=XT2}
N 1200 800 1200 850 {lab=XT2}
N 1320 770 1320 800 {lab=XT2}
N 1440 770 1440 800 {lab=XT2}
N 1560 770 1560 800 {lab=XT2}
N 1200 800 1320 800 {lab=XT2}
N 1320 800 1440 800 {lab=XT2}
N 1440 800 1560 800 {lab=XT2}
N 1560 800 1720 800 {lab=XT2}
C {lab_wire.sym} 1640 800 0 0 {name=l31 lab=XT2}
N 1200 910 1200 1120 {lab=VSS}
N 1200 880 1260 880 {lab=VSS}
N 1260 880 1260 1120 {lab=VSS}
N 1160 880 1120 880 {lab=SELT2}
C {lab_pin.sym} 1120 880 0 0 {name=l32 lab=SELT2}
N 1680 770 1640 770 {lab=SELT2}
C {lab_pin.sym} 1640 770 0 0 {name=l33 lab=SELT2}
N 1720 740 1720 600 {lab=VDD}
N 1720 770 1760 770 {lab=VDD}
N 1760 770 1760 600 {lab=VDD}
T {CT0 to CT2_4: one unit plate for TRIM0, two for TRIM1 and
four for TRIM2, so the ratio holds over the MIM corner. A
unit's net step, plate less its off branch, is about 0.14 pF
at tt, and three steps cover the -10% MIM corner in L5} 0 1160 0 0 0.2 0.2 {}
T {MST0 to MST2: 70 um a unit plate, Ron under 1/(40 w C)
in L1 at ss_hot. Widths 1:2:4, so the off branches scale
with the plates} 0 1260 0 0 0.2 0.2 {}
T {MPT0 to MPT2: as MPU5.
0.12 V at ff hot on MST2} 1120 1160 0 0 0.2 0.2 {}
T {TRIM DECODER} 1960 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 770 0 0 {name=MPTI0 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 890 0 0 {name=MNTI0 w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 770 0 0 {name=MPTB0 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 770 0 0 {name=MPTE0 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 890 0 0 {name=MNTB0 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 970 0 0 {name=MNTE0 w=2u l=0.13u ng=1}
N 1960 830 2020 830 {lab=TRIM0}
N 2020 770 2020 830 {lab=TRIM0}
N 2020 830 2020 890 {lab=TRIM0}
N 2020 770 2060 770 {lab=TRIM0}
N 2020 890 2060 890 {lab=TRIM0}
N 2100 740 2100 600 {lab=VDD}
N 2100 770 2160 770 {lab=VDD}
N 2160 770 2160 600 {lab=VDD}
N 2100 920 2100 1120 {lab=VSS}
N 2100 890 2160 890 {lab=VSS}
N 2160 890 2160 1120 {lab=VSS}
N 2100 800 2100 830 {lab=TRIM0B}
N 2100 830 2100 860 {lab=TRIM0B}
N 2100 830 2200 830 {lab=TRIM0B}
C {lab_wire.sym} 2140 830 0 0 {name=l34 lab=TRIM0B}
N 2200 770 2200 830 {lab=TRIM0B}
N 2200 830 2200 890 {lab=TRIM0B}
N 2200 770 2260 770 {lab=TRIM0B}
N 2200 890 2320 890 {lab=TRIM0B}
N 2300 740 2300 600 {lab=VDD}
N 2300 770 2340 770 {lab=VDD}
N 2340 770 2340 600 {lab=VDD}
N 2400 770 2370 770 {lab=EN}
C {lab_pin.sym} 2370 770 0 0 {name=l35 lab=EN}
N 2440 740 2440 600 {lab=VDD}
N 2440 770 2480 770 {lab=VDD}
N 2480 770 2480 600 {lab=VDD}
N 2300 800 2300 830 {lab=SELT0}
N 2440 800 2440 830 {lab=SELT0}
N 2300 830 2360 830 {lab=SELT0}
N 2360 830 2440 830 {lab=SELT0}
N 2360 830 2360 860 {lab=SELT0}
N 2440 830 2520 830 {lab=SELT0}
C {lab_pin.sym} 2520 830 0 1 {name=l36 lab=SELT0}
N 2360 920 2360 940 {lab=STACKT0}
C {lab_wire.sym} 2360 930 0 0 {name=l37 lab=STACKT0}
N 2360 1000 2360 1120 {lab=VSS}
N 2360 890 2400 890 {lab=VSS}
N 2400 890 2400 970 {lab=VSS}
N 2360 970 2400 970 {lab=VSS}
N 2400 970 2400 1120 {lab=VSS}
N 2320 970 2280 970 {lab=EN}
C {lab_pin.sym} 2280 970 0 0 {name=l38 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 770 0 0 {name=MPTI1 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 890 0 0 {name=MNTI1 w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 770 0 0 {name=MPTB1 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 770 0 0 {name=MPTE1 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 890 0 0 {name=MNTB1 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 970 0 0 {name=MNTE1 w=2u l=0.13u ng=1}
N 2600 830 2660 830 {lab=TRIM1}
N 2660 770 2660 830 {lab=TRIM1}
N 2660 830 2660 890 {lab=TRIM1}
N 2660 770 2700 770 {lab=TRIM1}
N 2660 890 2700 890 {lab=TRIM1}
N 2740 740 2740 600 {lab=VDD}
N 2740 770 2800 770 {lab=VDD}
N 2800 770 2800 600 {lab=VDD}
N 2740 920 2740 1120 {lab=VSS}
N 2740 890 2800 890 {lab=VSS}
N 2800 890 2800 1120 {lab=VSS}
N 2740 800 2740 830 {lab=TRIM1B}
N 2740 830 2740 860 {lab=TRIM1B}
N 2740 830 2840 830 {lab=TRIM1B}
C {lab_wire.sym} 2780 830 0 0 {name=l39 lab=TRIM1B}
N 2840 770 2840 830 {lab=TRIM1B}
N 2840 830 2840 890 {lab=TRIM1B}
N 2840 770 2900 770 {lab=TRIM1B}
N 2840 890 2960 890 {lab=TRIM1B}
N 2940 740 2940 600 {lab=VDD}
N 2940 770 2980 770 {lab=VDD}
N 2980 770 2980 600 {lab=VDD}
N 3040 770 3010 770 {lab=EN}
C {lab_pin.sym} 3010 770 0 0 {name=l40 lab=EN}
N 3080 740 3080 600 {lab=VDD}
N 3080 770 3120 770 {lab=VDD}
N 3120 770 3120 600 {lab=VDD}
N 2940 800 2940 830 {lab=SELT1}
N 3080 800 3080 830 {lab=SELT1}
N 2940 830 3000 830 {lab=SELT1}
N 3000 830 3080 830 {lab=SELT1}
N 3000 830 3000 860 {lab=SELT1}
N 3080 830 3160 830 {lab=SELT1}
C {lab_pin.sym} 3160 830 0 1 {name=l41 lab=SELT1}
N 3000 920 3000 940 {lab=STACKT1}
C {lab_wire.sym} 3000 930 0 0 {name=l42 lab=STACKT1}
N 3000 1000 3000 1120 {lab=VSS}
N 3000 890 3040 890 {lab=VSS}
N 3040 890 3040 970 {lab=VSS}
N 3000 970 3040 970 {lab=VSS}
N 3040 970 3040 1120 {lab=VSS}
N 2960 970 2920 970 {lab=EN}
C {lab_pin.sym} 2920 970 0 0 {name=l43 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 770 0 0 {name=MPTI2 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 890 0 0 {name=MNTI2 w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 770 0 0 {name=MPTB2 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 770 0 0 {name=MPTE2 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 890 0 0 {name=MNTB2 w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 970 0 0 {name=MNTE2 w=2u l=0.13u ng=1}
N 3240 830 3300 830 {lab=TRIM2}
N 3300 770 3300 830 {lab=TRIM2}
N 3300 830 3300 890 {lab=TRIM2}
N 3300 770 3340 770 {lab=TRIM2}
N 3300 890 3340 890 {lab=TRIM2}
N 3380 740 3380 600 {lab=VDD}
N 3380 770 3440 770 {lab=VDD}
N 3440 770 3440 600 {lab=VDD}
N 3380 920 3380 1120 {lab=VSS}
N 3380 890 3440 890 {lab=VSS}
N 3440 890 3440 1120 {lab=VSS}
N 3380 800 3380 830 {lab=TRIM2B}
N 3380 830 3380 860 {lab=TRIM2B}
N 3380 830 3480 830 {lab=TRIM2B}
C {lab_wire.sym} 3420 830 0 0 {name=l44 lab=TRIM2B}
N 3480 770 3480 830 {lab=TRIM2B}
N 3480 830 3480 890 {lab=TRIM2B}
N 3480 770 3540 770 {lab=TRIM2B}
N 3480 890 3600 890 {lab=TRIM2B}
N 3580 740 3580 600 {lab=VDD}
N 3580 770 3620 770 {lab=VDD}
N 3620 770 3620 600 {lab=VDD}
N 3680 770 3650 770 {lab=EN}
C {lab_pin.sym} 3650 770 0 0 {name=l45 lab=EN}
N 3720 740 3720 600 {lab=VDD}
N 3720 770 3760 770 {lab=VDD}
N 3760 770 3760 600 {lab=VDD}
N 3580 800 3580 830 {lab=SELT2}
N 3720 800 3720 830 {lab=SELT2}
N 3580 830 3640 830 {lab=SELT2}
N 3640 830 3720 830 {lab=SELT2}
N 3640 830 3640 860 {lab=SELT2}
N 3720 830 3800 830 {lab=SELT2}
C {lab_pin.sym} 3800 830 0 1 {name=l46 lab=SELT2}
N 3640 920 3640 940 {lab=STACKT2}
C {lab_wire.sym} 3640 930 0 0 {name=l47 lab=STACKT2}
N 3640 1000 3640 1120 {lab=VSS}
N 3640 890 3680 890 {lab=VSS}
N 3680 890 3680 970 {lab=VSS}
N 3640 970 3680 970 {lab=VSS}
N 3680 970 3680 1120 {lab=VSS}
N 3600 970 3560 970 {lab=EN}
C {lab_pin.sym} 3560 970 0 0 {name=l48 lab=EN}
T {Each bit: TRIMk inverted, then
NAND with EN, so SELTk is high
when TRIMk is high or EN is low.
Sizes as the band decoder} 1960 1160 0 0 0.2 0.2 {}
N 320 600 400 600 {lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l49 lab=VDD}
N 400 600 440 600 {lab=VDD}
N 440 600 1000 600 {lab=VDD}
N 1000 600 1040 600 {lab=VDD}
N 1040 600 1720 600 {lab=VDD}
N 1720 600 1760 600 {lab=VDD}
N 1760 600 2100 600 {lab=VDD}
N 2100 600 2160 600 {lab=VDD}
N 2160 600 2300 600 {lab=VDD}
N 2300 600 2340 600 {lab=VDD}
N 2340 600 2440 600 {lab=VDD}
N 2440 600 2480 600 {lab=VDD}
N 2480 600 2740 600 {lab=VDD}
N 2740 600 2800 600 {lab=VDD}
N 2800 600 2940 600 {lab=VDD}
N 2940 600 2980 600 {lab=VDD}
N 2980 600 3080 600 {lab=VDD}
N 3080 600 3120 600 {lab=VDD}
N 3120 600 3380 600 {lab=VDD}
N 3380 600 3440 600 {lab=VDD}
N 3440 600 3580 600 {lab=VDD}
N 3580 600 3620 600 {lab=VDD}
N 3620 600 3720 600 {lab=VDD}
N 3720 600 3760 600 {lab=VDD}
N 160 1120 240 1120 {lab=VSS}
C {lab_pin.sym} 160 1120 0 0 {name=l50 lab=VSS}
N 240 1120 300 1120 {lab=VSS}
N 300 1120 720 1120 {lab=VSS}
N 720 1120 780 1120 {lab=VSS}
N 780 1120 1200 1120 {lab=VSS}
N 1200 1120 1260 1120 {lab=VSS}
N 1260 1120 2100 1120 {lab=VSS}
N 2100 1120 2160 1120 {lab=VSS}
N 2160 1120 2360 1120 {lab=VSS}
N 2360 1120 2400 1120 {lab=VSS}
N 2400 1120 2740 1120 {lab=VSS}
N 2740 1120 2800 1120 {lab=VSS}
N 2800 1120 3000 1120 {lab=VSS}
N 3000 1120 3040 1120 {lab=VSS}
N 3040 1120 3380 1120 {lab=VSS}
N 3380 1120 3440 1120 {lab=VSS}
N 3440 1120 3640 1120 {lab=VSS}
N 3640 1120 3680 1120 {lab=VSS}
