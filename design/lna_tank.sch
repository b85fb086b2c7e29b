v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by design/schematics.py from design/src/lna_tank.dev. Edit that file, not this one.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=OUT}
C {ipin.sym} 140 -60 0 0 {name=p2 lab=BAND}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 420 -60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 80 0 0 {name=CFIX w=35.35u l=35.35u}
C {lab_pin.sym} 40 50 0 0 {name=l12 lab=OUT}
C {lab_pin.sym} 40 110 0 0 {name=l13 lab=VSS}
T {fixed tank capacitance, tunes Lt to L1 with the extracted loads} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 80 0 0 {name=CSW w=36.85u l=36.85u}
C {lab_pin.sym} 400 50 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 400 110 0 0 {name=l17 lab=XT}
T {switched tank capacitance, added in L2, sized against the extracted XT to VSS capacitance} 440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MSW w=600u l=0.13u ng=120}
C {lab_pin.sym} 780 50 0 1 {name=l20 lab=XT}
C {lab_pin.sym} 740 80 0 0 {name=l21 lab=BANDB}
C {lab_pin.sym} 780 110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 80 0 1 {name=l23 lab=VSS}
T {Ron about 1 ohm, under 1/(40 w dC) at ss_hot} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=MPU w=2u l=0.5u ng=1}
C {lab_pin.sym} 1140 110 0 1 {name=l26 lab=XT}
C {lab_pin.sym} 1100 80 0 0 {name=l27 lab=BANDB}
C {lab_pin.sym} 1140 50 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1140 80 0 1 {name=l29 lab=VDD}
T {pull-up holds XT near VDD against switch leakage at ff hot} 1160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=MNI w=1u l=0.13u ng=1}
C {lab_pin.sym} 1500 50 0 1 {name=l32 lab=BANDB}
C {lab_pin.sym} 1460 80 0 0 {name=l33 lab=BAND}
C {lab_pin.sym} 1500 110 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1500 80 0 1 {name=l35 lab=VSS}
T {local BAND inverter} 1520 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 80 0 0 {name=MPI w=2u l=0.13u ng=1}
C {lab_pin.sym} 1860 110 0 1 {name=l38 lab=BANDB}
C {lab_pin.sym} 1820 80 0 0 {name=l39 lab=BAND}
C {lab_pin.sym} 1860 50 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1860 80 0 1 {name=l41 lab=VDD}
T {local BAND inverter} 1880 120 0 0 0.2 0.2 {}
