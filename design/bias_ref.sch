v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by design/schematics.py from design/src/bias_ref.dev. Edit that file, not this one.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=IREF}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=VDD}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 0 {name=MN1 w=50u l=4u ng=4}
C {lab_pin.sym} 60 50 0 1 {name=l11 lab=VN}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=VN}
C {lab_pin.sym} 60 110 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l14 lab=VSS}
T {diode, weak inversion at 20 uA, L 4 um for matching} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MN2_1 w=50u l=16u ng=4}
C {lab_pin.sym} 420 50 0 1 {name=l17 lab=VP}
C {lab_pin.sym} 380 80 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 420 110 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 420 80 0 1 {name=l20 lab=VSS}
T {four units, L 16 um lowers Vth and flattens the drift over temperature} 440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MN2_2 w=50u l=16u ng=4}
C {lab_pin.sym} 780 50 0 1 {name=l23 lab=VP}
C {lab_pin.sym} 740 80 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 780 110 0 1 {name=l25 lab=VR}
C {lab_pin.sym} 780 80 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 80 0 0 {name=MN2_3 w=50u l=16u ng=4}
C {lab_pin.sym} 1140 50 0 1 {name=l28 lab=VP}
C {lab_pin.sym} 1100 80 0 0 {name=l29 lab=VN}
C {lab_pin.sym} 1140 110 0 1 {name=l30 lab=VR}
C {lab_pin.sym} 1140 80 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=MN2_4 w=50u l=16u ng=4}
C {lab_pin.sym} 1500 50 0 1 {name=l33 lab=VP}
C {lab_pin.sym} 1460 80 0 0 {name=l34 lab=VN}
C {lab_pin.sym} 1500 110 0 1 {name=l35 lab=VR}
C {lab_pin.sym} 1500 80 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 80 0 0 {name=MP1 w=20u l=2u ng=4}
C {lab_pin.sym} 1860 110 0 1 {name=l38 lab=VN}
C {lab_pin.sym} 1820 80 0 0 {name=l39 lab=VP}
C {lab_pin.sym} 1860 50 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1860 80 0 1 {name=l41 lab=VDD}
T {1:1 mirror, L 2 um for output resistance} 1880 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 280 0 0 {name=MP2 w=20u l=2u ng=4}
C {lab_pin.sym} 60 310 0 1 {name=l44 lab=VP}
C {lab_pin.sym} 20 280 0 0 {name=l45 lab=VP}
C {lab_pin.sym} 60 250 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 60 280 0 1 {name=l47 lab=VDD}
T {diode of the mirror} 80 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R1 w=2u l=9.5u b=0 body=VSS}
C {lab_pin.sym} 400 250 0 0 {name=l50 lab=VR}
C {lab_pin.sym} 400 310 0 0 {name=l51 lab=VSS}
T {about 1.3 kohm, sets IREF} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 280 0 0 {name=RB w=0.5u l=96u b=9 body=VSS}
C {lab_pin.sym} 760 250 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 760 310 0 0 {name=l55 lab=VP}
T {about 500 kohm, drains MN2 leakage so the loop can rest at zero current} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 280 0 0 {name=C1 w=30u l=30u}
C {lab_pin.sym} 1120 250 0 0 {name=l58 lab=VP}
C {lab_pin.sym} 1120 310 0 0 {name=l59 lab=VDD}
T {1.35 pF, holds the mirror off while VDD ramps} 1160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 280 0 0 {name=MN3 w=50u l=4u ng=4}
C {lab_pin.sym} 1500 250 0 1 {name=l62 lab=IREF}
C {lab_pin.sym} 1460 280 0 0 {name=l63 lab=VN}
C {lab_pin.sym} 1500 310 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1500 280 0 1 {name=l65 lab=VSS}
T {copy of MN1} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 280 0 0 {name=MS1 w=1u l=1u ng=1}
C {lab_pin.sym} 1860 250 0 1 {name=l68 lab=VP}
C {lab_pin.sym} 1820 280 0 0 {name=l69 lab=SU}
C {lab_pin.sym} 1860 310 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1860 280 0 1 {name=l71 lab=VSS}
T {pulls the mirror gate down while the loop is off} 1880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 480 0 0 {name=MS2 w=5u l=4u ng=1}
C {lab_pin.sym} 60 450 0 1 {name=l74 lab=SU}
C {lab_pin.sym} 20 480 0 0 {name=l75 lab=VN}
C {lab_pin.sym} 60 510 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 60 480 0 1 {name=l77 lab=VSS}
T {one tenth of MN1, holds SU low once the loop runs} 80 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MS3 w=0.15u l=80u ng=1}
C {lab_pin.sym} 420 510 0 1 {name=l80 lab=SU}
C {lab_pin.sym} 380 480 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l83 lab=VDD}
T {weak pull-up, about 0.1 uA} 440 520 0 0 0.2 0.2 {}
