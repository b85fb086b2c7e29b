v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=OUT}
C {ipin.sym} 1720 90 0 0 {name=p2 lab=BAND}
C {ipin.sym} 1480 30 0 0 {name=p3 lab=L5}
C {iopin.sym} 2400 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} 2400 320 0 0 {name=p5 lab=VSS}
T {TANK BANK} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=CFIX w=30.05u l=30.05u}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=CSW w=33.6u l=33.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MSW w=600u l=0.13u ng=120}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -30 0 0 {name=MPU w=2u l=2u ng=1}
C {sg13g2_pr/cap_cmim.sym} 960 -60 0 0 {name=C5 w=16.6u l=16.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 80 0 0 {name=MSW5 w=200u l=0.13u ng=40}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -30 0 0 {name=MPU5 w=2u l=2u ng=1}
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
the extracted loads} 20 10 0 0 0.2 0.2 {}
T {CSW: L2 plate, added in L2
and L5. Sized against the
extracted XT to VSS capacitance} 260 140 0 0 0.2 0.2 {}
T {MSW: Ron about 1 ohm, under
1/(40 w dC) at ss_hot} 560 110 0 0 0.2 0.2 {}
T {MPU: holds XT near VDD against
switch leakage at ff hot. Long, so
its channel loads the L1 bank less} 560 -270 0 0 0.2 0.2 {}
T {C5: L5 plate, added in L5.
Its off switch stays in
series in L2 and L1} 740 140 0 0 0.2 0.2 {}
T {MSW5: a third of MSW
for a plate a fifth of CSW} 1040 110 0 0 0.2 0.2 {}
T {MPU5: as MPU, on X5} 1080 -190 0 0 0.2 0.2 {}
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
T {Static gates near
minimum size} 1480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -30 0 0 {name=MPNB w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -30 0 0 {name=MPNL w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 90 0 0 {name=MNNB w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 210 0 0 {name=MNNL w=2u l=0.13u ng=1}
N 1720 90 1780 90 {lab=BAND}
N 1780 -30 1780 90 {lab=BAND}
N 1780 90 1860 90 {lab=BAND}
N 1820 -60 1820 -200 {lab=VDD}
N 1820 -30 1860 -30 {lab=VDD}
N 1860 -30 1860 -200 {lab=VDD}
N 1980 -60 1980 -200 {lab=VDD}
N 1980 -30 2020 -30 {lab=VDD}
N 2020 -30 2020 -200 {lab=VDD}
N 1940 -30 1900 -30 {lab=L5B}
C {lab_pin.sym} 1900 -30 0 0 {name=l8 lab=L5B}
N 1820 0 1820 30 {lab=SEL1}
N 1980 0 1980 30 {lab=SEL1}
N 1820 30 1900 30 {lab=SEL1}
N 1900 30 1980 30 {lab=SEL1}
N 1900 30 1900 60 {lab=SEL1}
N 1980 30 2060 30 {lab=SEL1}
C {lab_pin.sym} 2060 30 0 1 {name=l9 lab=SEL1}
N 1900 120 1900 180 {lab=STACK}
C {lab_wire.sym} 1900 150 0 0 {name=l10 lab=STACK}
N 1900 240 1900 320 {lab=VSS}
N 1900 90 1940 90 {lab=VSS}
N 1940 90 1940 210 {lab=VSS}
N 1900 210 1940 210 {lab=VSS}
N 1940 210 1940 320 {lab=VSS}
N 1860 210 1820 210 {lab=L5B}
C {lab_pin.sym} 1820 210 0 0 {name=l11 lab=L5B}
T {NAND: SEL1 high
unless BAND and
L5B are both high} 2040 120 0 0 0.2 0.2 {}
T {Series pair at twice
the inverter's NMOS width} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -30 0 0 {name=MPS w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 90 0 0 {name=MNS w=1u l=0.13u ng=1}
N 2100 30 2140 30 {lab=L5B}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=L5B}
N 2140 -30 2140 30 {lab=L5B}
N 2140 30 2140 90 {lab=L5B}
N 2140 -30 2180 -30 {lab=L5B}
N 2140 90 2180 90 {lab=L5B}
N 2220 0 2220 30 {lab=SEL5}
N 2220 30 2220 60 {lab=SEL5}
N 2220 30 2320 30 {lab=SEL5}
C {lab_pin.sym} 2320 30 0 1 {name=l13 lab=SEL5}
N 2220 -60 2220 -200 {lab=VDD}
N 2220 -30 2280 -30 {lab=VDD}
N 2280 -30 2280 -200 {lab=VDD}
N 2220 120 2220 320 {lab=VSS}
N 2220 90 2280 90 {lab=VSS}
N 2280 90 2280 320 {lab=VSS}
N 740 -200 800 -200 {lab=VDD}
N 800 -200 1220 -200 {lab=VDD}
N 1220 -200 1280 -200 {lab=VDD}
N 1280 -200 1620 -200 {lab=VDD}
N 1620 -200 1680 -200 {lab=VDD}
N 1680 -200 1820 -200 {lab=VDD}
N 1820 -200 1860 -200 {lab=VDD}
N 1860 -200 1980 -200 {lab=VDD}
N 1980 -200 2020 -200 {lab=VDD}
N 2020 -200 2220 -200 {lab=VDD}
N 2220 -200 2280 -200 {lab=VDD}
N 2280 -200 2400 -200 {lab=VDD}
N 240 320 480 320 {lab=VSS}
N 480 320 560 320 {lab=VSS}
N 560 320 960 320 {lab=VSS}
N 960 320 1040 320 {lab=VSS}
N 1040 320 1620 320 {lab=VSS}
N 1620 320 1680 320 {lab=VSS}
N 1680 320 1900 320 {lab=VSS}
N 1900 320 1940 320 {lab=VSS}
N 1940 320 2220 320 {lab=VSS}
N 2220 320 2280 320 {lab=VSS}
N 2280 320 2400 320 {lab=VSS}
