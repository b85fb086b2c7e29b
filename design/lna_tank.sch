v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=OUT}
C {ipin.sym} 980 30 0 0 {name=p2 lab=BAND}
C {iopin.sym} 1340 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1340 200 0 0 {name=p4 lab=VSS}
T {TANK BANK} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=CFIX w=34.25u l=34.25u}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=CSW w=35.9u l=35.9u}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MSW w=600u l=0.13u ng=120}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -30 0 0 {name=MPU w=2u l=0.5u ng=1}
N 0 -120 240 -120 {lab=OUT}
N 240 -120 480 -120 {lab=OUT}
N 240 -120 240 -90 {lab=OUT}
N 480 -120 480 -90 {lab=OUT}
N 240 -30 240 200 {lab=VSS}
N 480 -30 480 0 {lab=XT}
N 480 0 480 50 {lab=XT}
N 480 0 740 0 {lab=XT}
C {lab_wire.sym} 600 0 0 0 {name=l1 lab=XT}
N 480 110 480 200 {lab=VSS}
N 480 80 560 80 {lab=VSS}
N 560 80 560 200 {lab=VSS}
N 440 80 400 80 {lab=BANDB}
C {lab_pin.sym} 400 80 0 0 {name=l2 lab=BANDB}
N 700 -30 660 -30 {lab=BANDB}
C {lab_pin.sym} 660 -30 0 0 {name=l3 lab=BANDB}
N 740 -60 740 -160 {lab=VDD}
N 740 -30 800 -30 {lab=VDD}
N 800 -30 800 -160 {lab=VDD}
T {CFIX: fixed tank capacitance,
tunes Lt to L1 with the
extracted loads} 20 10 0 0 0.2 0.2 {}
T {CSW: switched tank capacitance,
added in L2. Sized against the
extracted XT to VSS capacitance} 260 110 0 0 0.2 0.2 {}
T {MSW: Ron about 1 ohm, under
1/(40 w dC) at ss_hot} 590 110 0 0 0.2 0.2 {}
T {MPU: pull-up holds XT near VDD
against switch leakage at ff hot} 820 -140 0 0 0.2 0.2 {}
T {BAND INVERTER} 980 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -30 0 0 {name=MPI w=2u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 90 0 0 {name=MNI w=1u l=0.13u ng=1}
N 1140 0 1140 30 {lab=BANDB}
N 1140 30 1140 60 {lab=BANDB}
N 1140 30 1260 30 {lab=BANDB}
C {lab_pin.sym} 1260 30 0 1 {name=l4 lab=BANDB}
N 1100 -30 1060 -30 {lab=BAND}
N 1060 -30 1060 30 {lab=BAND}
N 1060 30 1060 90 {lab=BAND}
N 1060 90 1100 90 {lab=BAND}
N 980 30 1060 30 {lab=BAND}
N 1140 -60 1140 -160 {lab=VDD}
N 1140 -30 1200 -30 {lab=VDD}
N 1200 -30 1200 -160 {lab=VDD}
N 1140 120 1140 200 {lab=VSS}
N 1140 90 1200 90 {lab=VSS}
N 1200 90 1200 200 {lab=VSS}
T {Local BAND inverter} 1220 100 0 0 0.2 0.2 {}
N 740 -160 800 -160 {lab=VDD}
N 800 -160 1140 -160 {lab=VDD}
N 1140 -160 1200 -160 {lab=VDD}
N 1200 -160 1340 -160 {lab=VDD}
N 240 200 480 200 {lab=VSS}
N 480 200 560 200 {lab=VSS}
N 560 200 1140 200 {lab=VSS}
N 1140 200 1200 200 {lab=VSS}
N 1200 200 1340 200 {lab=VSS}
