v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1100 -230 0 1 {name=p1 lab=IREF}
C {opin.sym} 1920 -200 0 0 {name=p2 lab=VG}
C {opin.sym} 2220 -160 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -700 -420 0 0 {name=p4 lab=BAND}
C {iopin.sym} 0 -600 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 280 0 1 {name=p6 lab=VSS}
C {ipin.sym} -700 -230 0 0 {name=p7 lab=L5}
C {ipin.sym} -700 400 0 0 {name=p8 lab=EN}
N 0 -600 450 -600 {lab=VDD}
N 450 -600 800 -600 {lab=VDD}
N 800 -600 1020 -600 {lab=VDD}
N 1020 -600 1240 -600 {lab=VDD}
N 1240 -600 1440 -600 {lab=VDD}
N 1440 -600 1640 -600 {lab=VDD}
N 1640 -600 1860 -600 {lab=VDD}
N 1860 -600 2140 -600 {lab=VDD}
N 0 280 800 280 {lab=VSS}
N 800 280 1020 280 {lab=VSS}
N 1020 280 1380 280 {lab=VSS}
N 1380 280 1540 280 {lab=VSS}
N 1540 280 2140 280 {lab=VSS}

T {BAND DECODER} -700 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -300 0 0 {name=MINV5P w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -160 0 0 {name=MINV5N w=0.5u l=0.13u ng=1}
C {lab_pin.sym} -560 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -560 -130 0 1 {name=l22 lab=VSS}
N -560 -300 -560 -330 {lab=VDD}
N -560 -160 -560 -130 {lab=VSS}
N -700 -230 -600 -230 {lab=L5}
N -600 -300 -600 -230 {lab=L5}
N -600 -230 -600 -160 {lab=L5}
N -560 -270 -560 -230 {lab=L5B}
N -560 -230 -560 -190 {lab=L5B}
N -560 -230 -480 -230 {lab=L5B}
C {lab_wire.sym} -520 -230 0 0 {name=l23 lab=L5B}
T {Static inverters,
near minimum size} -700 -385 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} -440 -300 0 0 {name=MNANDPB w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 1 {name=MNANDPA w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 0 1 {name=MNANDNA w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -20 0 0 {name=MNANDNB w=1u l=0.13u ng=1}
C {lab_pin.sym} -420 -330 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -320 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -320 -160 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -320 10 0 1 {name=l27 lab=VSS}
N -420 -300 -420 -330 {lab=VDD}
N -320 -300 -320 -330 {lab=VDD}
N -320 -20 -320 10 {lab=VSS}
N -480 -230 -480 -300 {lab=L5B}
N -480 -300 -460 -300 {lab=L5B}
N -480 -230 -480 -20 {lab=L5B}
N -480 -20 -360 -20 {lab=L5B}
N -700 -420 -280 -420 {lab=BAND}
N -280 -420 -280 -300 {lab=BAND}
C {lab_pin.sym} -280 -160 0 1 {name=l28 lab=BAND}
N -420 -270 -420 -230 {lab=SEL1}
N -320 -270 -320 -230 {lab=SEL1}
N -420 -230 -320 -230 {lab=SEL1}
N -320 -230 -320 -190 {lab=SEL1}
N -320 -230 -200 -230 {lab=SEL1}
N -320 -130 -320 -50 {lab=NANDMID}
C {lab_wire.sym} -320 -90 0 1 {name=l29 lab=NANDMID}
T {Series pair twice as wide,
same pull-down as
the inverters} -460 60 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 0 {name=MSELP w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -160 0 0 {name=MSELN w=0.5u l=0.13u ng=1}
C {lab_pin.sym} -160 -330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -160 -130 0 1 {name=l31 lab=VSS}
N -160 -300 -160 -330 {lab=VDD}
N -160 -160 -160 -130 {lab=VSS}
N -200 -300 -200 -230 {lab=SEL1}
N -200 -230 -200 -160 {lab=SEL1}
N -200 -400 -200 -300 {lab=SEL1}
N -160 -270 -160 -230 {lab=SEL1B}
N -160 -230 -160 -190 {lab=SEL1B}
N -160 -230 -100 -230 {lab=SEL1B}
N -100 -230 -100 -100 {lab=SEL1B}
N -100 -100 660 -100 {lab=SEL1B}
N 660 -100 660 -230 {lab=SEL1B}
N 660 -230 600 -230 {lab=SEL1B}
C {lab_wire.sym} 100 -100 0 0 {name=l32 lab=SEL1B}
T {Same sizes as
the L5 inverter} -230 -60 0 0 0.2 0.2 {layer=8}
N -200 -400 240 -400 {lab=SEL1}
C {lab_wire.sym} 0 -400 0 0 {name=l1 lab=SEL1}

T {POWER-DOWN} -700 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 340 0 0 {name=MINVENP w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 480 0 0 {name=MINVENN w=0.5u l=0.13u ng=1}
N -700 400 -620 400 {lab=EN}
N -620 250 -620 340 {lab=EN}
N -620 340 -620 400 {lab=EN}
N -620 400 -620 480 {lab=EN}
N -620 340 -600 340 {lab=EN}
N -620 480 -600 480 {lab=EN}
N -560 340 -560 310 {lab=VDD}
N -560 310 -560 280 {lab=VDD}
C {lab_pin.sym} -560 280 0 1 {name=l44 lab=VDD}
N -560 480 -560 510 {lab=VSS}
N -560 510 -560 540 {lab=VSS}
C {lab_pin.sym} -560 540 0 1 {name=l45 lab=VSS}
N -560 370 -560 400 {lab=ENB}
N -560 400 -560 450 {lab=ENB}
N -560 400 -460 400 {lab=ENB}
C {lab_wire.sym} -510 400 0 0 {name=l46 lab=ENB}
T {Same sizes as
the L5 inverter} -700 580 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} -320 250 0 0 {name=MOFFIREF w=1u l=0.13u ng=1}
N -620 250 -340 250 {lab=EN}
N -300 250 -300 220 {lab=VDD}
N -300 220 -300 190 {lab=VDD}
C {lab_pin.sym} -300 190 0 1 {name=l47 lab=VDD}
N -300 280 -300 320 {lab=IREF}
C {lab_pin.sym} -300 320 0 1 {name=l48 lab=IREF}
T {Holds IREF at VDD with EN low,
so the source units copy no
leakage of an idle reference} -260 200 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} -420 560 0 0 {name=MOFFVG w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 560 0 0 {name=MOFFVCAS w=1u l=0.13u ng=1}
N -460 400 -460 560 {lab=ENB}
N -460 560 -440 560 {lab=ENB}
N -460 400 -240 400 {lab=ENB}
N -240 400 -240 560 {lab=ENB}
N -240 560 -220 560 {lab=ENB}
N -400 530 -400 490 {lab=VG}
C {lab_pin.sym} -400 490 0 1 {name=l49 lab=VG}
N -400 560 -400 590 {lab=VSS}
N -400 590 -400 620 {lab=VSS}
C {lab_pin.sym} -400 620 0 1 {name=l50 lab=VSS}
N -180 530 -180 490 {lab=VCAS}
C {lab_pin.sym} -180 490 0 1 {name=l51 lab=VCAS}
N -180 560 -180 590 {lab=VSS}
N -180 590 -180 620 {lab=VSS}
C {lab_pin.sym} -180 620 0 1 {name=l52 lab=VSS}
T {Empties CVG in a
few tens of ns} -440 650 0 0 0.2 0.2 {layer=8}
T {Empties the VCAS
decoupling of lna_input
(3.75 pF) as fast} -220 650 0 0 0.2 0.2 {layer=8}

T {BRANCH SWITCHES} 240 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -230 2 1 {name=MPASSN w=1u l=0.5u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -230 0 1 {name=MPASSP w=1u l=0.5u ng=1}
C {lab_pin.sym} 340 -230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 560 -230 0 0 {name=l3 lab=VDD}
N 340 -260 340 -290 {lab=VPCB}
N 340 -290 450 -290 {lab=VPCB}
N 450 -290 560 -290 {lab=VPCB}
N 560 -290 560 -260 {lab=VPCB}
N 560 -290 680 -290 {lab=VPCB}
C {lab_pin.sym} 680 -290 0 1 {name=l4 lab=VPCB}
N 340 -200 340 -170 {lab=VPC}
N 340 -170 450 -170 {lab=VPC}
N 450 -170 560 -170 {lab=VPC}
N 560 -170 560 -200 {lab=VPC}
N 450 -170 450 -130 {lab=VPC}
C {lab_pin.sym} 450 -130 0 1 {name=l5 lab=VPC}
N 240 -400 240 -230 {lab=SEL1}
N 240 -230 300 -230 {lab=SEL1}
T {Long, to cut leakage
into VPC in L1} 250 -160 0 0 0.2 0.2 {layer=8}
T {Passes VPC where
MPASSN is weak
at 1.08 V} 670 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -400 0 0 {name=MOFF w=1u l=0.5u ng=1}
N 450 -400 450 -430 {lab=VDD}
N 450 -430 450 -600 {lab=VDD}
N 450 -370 450 -290 {lab=VPCB}
N 240 -400 410 -400 {lab=SEL1}
T {Only charges
a gate node} 510 -430 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 430 -40 0 0 {name=MOFFC w=1u l=0.5u ng=1}
C {lab_pin.sym} 450 -70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 410 -40 0 0 {name=l34 lab=L5}
N 450 -40 450 -70 {lab=VDD}
N 450 -10 450 50 {lab=VPCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 110 2 1 {name=MPASSCN w=1u l=0.5u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 110 0 1 {name=MPASSCP w=1u l=0.5u ng=1}
C {lab_pin.sym} 340 110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 560 110 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 300 110 0 0 {name=l37 lab=L5}
C {lab_pin.sym} 600 110 0 1 {name=l38 lab=L5B}
N 340 80 340 50 {lab=VPCC}
N 340 50 450 50 {lab=VPCC}
N 450 50 560 50 {lab=VPCC}
N 560 50 560 80 {lab=VPCC}
N 560 50 680 50 {lab=VPCC}
C {lab_pin.sym} 680 50 0 1 {name=l39 lab=VPCC}
N 340 140 340 170 {lab=VPC}
N 340 170 450 170 {lab=VPC}
N 450 170 560 170 {lab=VPC}
N 560 170 560 140 {lab=VPC}
N 450 170 450 210 {lab=VPC}
C {lab_pin.sym} 450 210 0 1 {name=l40 lab=VPC}
T {Branch C's switch,
a copy of branch B's} 620 -20 0 0 0.2 0.2 {layer=8}

T {CASCODE BIAS} 780 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -480 0 1 {name=MSRCN[1:2] w=4u l=1u ng=1}
N 800 -480 800 -510 {lab=VDD}
N 800 -510 800 -600 {lab=VDD}
N 840 -480 880 -480 {lab=IREF}
C {lab_pin.sym} 880 -480 0 1 {name=l6 lab=IREF}
T {5 uA, not cascoded
so VPC cannot latch off} 630 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 180 0 1 {name=MDION w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MSINK w=4u l=1u ng=1}
N 800 180 800 210 {lab=VSS}
N 800 210 800 280 {lab=VSS}
N 1020 180 1020 210 {lab=VSS}
N 1020 210 1020 280 {lab=VSS}
N 800 -450 800 100 {lab=NBIAS}
N 800 100 800 150 {lab=NBIAS}
N 800 100 900 100 {lab=NBIAS}
N 900 100 900 180 {lab=NBIAS}
N 840 180 900 180 {lab=NBIAS}
N 900 180 980 180 {lab=NBIAS}
C {lab_wire.sym} 950 180 0 0 {name=l7 lab=NBIAS}
T {Wide for a low
Vdsat in MSINK} 830 30 0 0 0.2 0.2 {layer=8}
T {5 uA, saturated down
to VPC = 0.34 V} 1060 110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MDIOP w=2u l=2u ng=1}
N 1020 -480 1020 -510 {lab=VDD}
N 1020 -510 1020 -600 {lab=VDD}
N 1020 -450 1020 -410 {lab=VPC}
N 1020 -410 1020 -360 {lab=VPC}
N 1020 -360 1020 150 {lab=VPC}
N 1020 -410 960 -410 {lab=VPC}
N 960 -410 960 -480 {lab=VPC}
N 960 -480 980 -480 {lab=VPC}
T {About 0.2 V across the sources,
split margin with the cascodes} 830 -330 0 0 0.2 0.2 {layer=8}

T {REFERENCE} 1140 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -480 0 0 {name=MREF[1:8] w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=MREFC[1:8] w=8u l=1u ng=2}
N 1240 -480 1240 -510 {lab=VDD}
N 1240 -510 1240 -600 {lab=VDD}
C {lab_pin.sym} 1240 -300 0 1 {name=l8 lab=VDD}
N 1240 -450 1240 -330 {lab=REFMID}
C {lab_wire.sym} 1240 -390 0 1 {name=l9 lab=REFMID}
N 1240 -270 1240 -230 {lab=IREF}
N 1240 -230 1160 -230 {lab=IREF}
N 1160 -230 1160 -420 {lab=IREF}
N 1160 -420 1200 -420 {lab=IREF}
N 1160 -230 1100 -230 {lab=IREF}
N 1200 -480 1200 -420 {lab=IREF}
N 1200 -300 1200 -360 {lab=VPC}
T {2.5 uA unit, wide so two PMOS
Vdsat fit above VG at 1.08 V} 1250 -585 0 0 0.2 0.2 {layer=8}
T {Holds MREF at the VSD
of the output sources} 1250 -250 0 0 0.2 0.2 {layer=8}

T {L1 BRANCH} 1380 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -480 0 0 {name=MSRCA[1:22] w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=MCASA[1:22] w=8u l=1u ng=2}
N 1440 -480 1440 -510 {lab=VDD}
N 1440 -510 1440 -600 {lab=VDD}
C {lab_pin.sym} 1440 -300 0 1 {name=l10 lab=VDD}
N 1440 -450 1440 -330 {lab=MIDA}
C {lab_wire.sym} 1440 -390 0 1 {name=l11 lab=MIDA}
N 1400 -480 1400 -420 {lab=IREF}
N 1400 -300 1400 -360 {lab=VPC}
N 1440 -270 1440 -200 {lab=VG}
T {55 uA, about 2.5 mA in M1} 1450 -585 0 0 0.2 0.2 {layer=8}
T {Half the source density
for a low Vdsat} 1450 -250 0 0 0.2 0.2 {layer=8}

T {L2 BRANCH} 1580 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -480 0 0 {name=MSRCB[1:20] w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -300 0 0 {name=MCASB[1:20] w=8u l=1u ng=2}
N 1640 -480 1640 -510 {lab=VDD}
N 1640 -510 1640 -600 {lab=VDD}
C {lab_pin.sym} 1640 -300 0 1 {name=l12 lab=VDD}
N 1640 -450 1640 -330 {lab=MIDB}
C {lab_wire.sym} 1640 -390 0 1 {name=l13 lab=MIDB}
N 1600 -480 1600 -420 {lab=IREF}
N 1600 -300 1560 -300 {lab=VPCB}
C {lab_pin.sym} 1560 -300 0 0 {name=l14 lab=VPCB}
N 1640 -270 1640 -200 {lab=VG}
T {50 uA, adds about
2.1 mA in M1 for L2 and L5} 1650 -585 0 0 0.2 0.2 {layer=8}
T {Gate at VDD in L1
turns the branch off} 1650 -250 0 0 0.2 0.2 {layer=8}

N 1200 -420 1400 -420 {lab=IREF}
N 1400 -420 1600 -420 {lab=IREF}
N 1600 -420 1820 -420 {lab=IREF}
N 1820 -420 2100 -420 {lab=IREF}
C {lab_wire.sym} 1320 -420 0 0 {name=l15 lab=IREF}
N 1020 -360 1200 -360 {lab=VPC}
N 1200 -360 1400 -360 {lab=VPC}
C {lab_wire.sym} 1100 -360 0 0 {name=l16 lab=VPC}
N 1440 -200 1540 -200 {lab=VG}
N 1540 -200 1640 -200 {lab=VG}
N 1640 -200 1860 -200 {lab=VG}
N 1860 -200 1920 -200 {lab=VG}

T {L5 BRANCH} 1820 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -480 0 0 {name=MSRCC[1:2] w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -300 0 0 {name=MCASC[1:2] w=8u l=1u ng=2}
N 1860 -480 1860 -510 {lab=VDD}
N 1860 -510 1860 -600 {lab=VDD}
C {lab_pin.sym} 1860 -300 0 1 {name=l41 lab=VDD}
N 1860 -450 1860 -330 {lab=MIDC}
C {lab_wire.sym} 1860 -390 0 1 {name=l42 lab=MIDC}
N 1820 -480 1820 -420 {lab=IREF}
N 1820 -300 1780 -300 {lab=VPCC}
C {lab_pin.sym} 1780 -300 0 0 {name=l43 lab=VPCC}
N 1860 -270 1860 -200 {lab=VG}
T {5 uA, adds about
0.2 mA in M1 for L5} 1870 -585 0 0 0.2 0.2 {layer=8}
T {Switched as
branch B} 1870 -250 0 0 0.2 0.2 {layer=8}

T {REPLICA} 1600 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 1 {name=MREP2 w=7.5u l=0.13u ng=3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 180 0 0 {name=MREP1 w=7.5u l=0.13u ng=3}
C {lab_pin.sym} 1540 -80 0 0 {name=l17 lab=VSS}
N 1540 180 1540 210 {lab=VSS}
N 1540 210 1540 280 {lab=VSS}
N 1540 -200 1540 -160 {lab=VG}
N 1540 -160 1540 -110 {lab=VG}
N 1540 -50 1540 150 {lab=REPMID}
C {lab_wire.sym} 1540 50 0 1 {name=l18 lab=REPMID}
N 1540 -160 1460 -160 {lab=VG}
N 1460 -160 1380 -160 {lab=VG}
N 1460 -160 1460 180 {lab=VG}
N 1460 180 1500 180 {lab=VG}
T {M2 / 40, same L
and finger width} 1590 -40 0 0 0.2 0.2 {layer=8}
T {M1 / 40, same L
and finger width} 1600 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CVG w=40u l=40u}
N 1380 -160 1380 -30 {lab=VG}
N 1380 30 1380 280 {lab=VSS}
T {2.4 pF, shunts the RF that
leaks back through
the gate resistor} 1200 -125 0 0 0.2 0.2 {layer=8}

T {VCAS GENERATOR} 2060 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -480 0 0 {name=MSRCV[1:4] w=4u l=1u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 40 0 0 {name=MDIOV1 w=3.5u l=2u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 180 0 0 {name=MDIOV2 w=3.5u l=2u ng=1}
N 2140 -480 2140 -510 {lab=VDD}
N 2140 -510 2140 -600 {lab=VDD}
N 2100 -480 2100 -420 {lab=IREF}
N 2140 -450 2140 -160 {lab=VCAS}
N 2140 -160 2140 -80 {lab=VCAS}
N 2140 -80 2140 -30 {lab=VCAS}
N 2140 -30 2140 10 {lab=VCAS}
N 2140 -160 2220 -160 {lab=VCAS}
N 2140 -80 1580 -80 {lab=VCAS}
N 2140 -30 2080 -30 {lab=VCAS}
N 2080 -30 2080 40 {lab=VCAS}
N 2080 40 2100 40 {lab=VCAS}
C {lab_pin.sym} 2140 40 0 1 {name=l19 lab=VSS}
N 2140 70 2140 110 {lab=VCASMID}
N 2140 110 2140 150 {lab=VCASMID}
N 2140 110 2080 110 {lab=VCASMID}
N 2080 110 2080 180 {lab=VCASMID}
N 2080 180 2100 180 {lab=VCASMID}
C {lab_wire.sym} 2110 110 0 0 {name=l20 lab=VCASMID}
N 2140 180 2140 210 {lab=VSS}
N 2140 210 2140 280 {lab=VSS}
T {10 uA, runs at the triode
edge at ss cold} 2150 -585 0 0 0.2 0.2 {layer=8}
T {Two long diodes near threshold
follow Vgs(M2) over temperature} 2220 20 0 0 0.2 0.2 {layer=8}
T {Sets M1 VDS about 0.12 V
above Vdsat at ss cold} 2220 170 0 0 0.2 0.2 {layer=8}
