v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1240 -220 0 0 {name=p1 lab=IREF}
C {iopin.sym} -260 -440 0 1 {name=p2 lab=VDD}
C {iopin.sym} -260 120 0 1 {name=p3 lab=VSS}
C {ipin.sym} -960 -240 0 0 {name=p4 lab=EN}
N -260 -440 -80 -440 {lab=VDD}
N -80 -440 180 -440 {lab=VDD}
N 180 -440 420 -440 {lab=VDD}
N 420 -440 860 -440 {lab=VDD}
N 860 -440 980 -440 {lab=VDD}
N -260 120 -220 120 {lab=VSS}
N -220 120 -80 120 {lab=VSS}
N -80 120 180 120 {lab=VSS}
N 180 120 480 120 {lab=VSS}
N 480 120 1140 120 {lab=VSS}

T {POWER-DOWN} -960 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -320 0 0 {name=MINVP w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -160 0 0 {name=MINVN w=0.5u l=0.13u ng=1}
N -960 -240 -840 -240 {lab=EN}
N -840 -430 -840 -320 {lab=EN}
N -840 -320 -840 -240 {lab=EN}
N -840 -240 -840 -160 {lab=EN}
N -840 -320 -820 -320 {lab=EN}
N -840 -160 -820 -160 {lab=EN}
N -780 -320 -780 -350 {lab=VDD}
N -780 -350 -780 -380 {lab=VDD}
C {lab_pin.sym} -780 -380 0 1 {name=l11 lab=VDD}
N -780 -160 -780 -130 {lab=VSS}
N -780 -130 -780 -100 {lab=VSS}
C {lab_pin.sym} -780 -100 0 1 {name=l12 lab=VSS}
N -780 -290 -780 -240 {lab=ENB}
N -780 -240 -780 -190 {lab=ENB}
N -780 -240 -640 -240 {lab=ENB}
C {lab_wire.sym} -720 -240 0 0 {name=l13 lab=ENB}
T {Static inverter,
near minimum size} -960 -60 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -430 0 0 {name=MOFFVP w=1u l=0.13u ng=1}
N -840 -430 -620 -430 {lab=EN}
N -580 -430 -580 -460 {lab=VDD}
N -580 -460 -580 -490 {lab=VDD}
C {lab_pin.sym} -580 -490 0 1 {name=l14 lab=VDD}
N -580 -400 -580 -360 {lab=VP}
C {lab_pin.sym} -580 -360 0 1 {name=l15 lab=VP}
T {Holds VP at VDD with EN low.
Off, it leaks far less
than the 1 uA in RB} -540 -520 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 -40 0 0 {name=MOFFVN w=1u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -40 0 0 {name=MOFFSU w=0.5u l=0.13u ng=1}
N -640 -240 -640 -40 {lab=ENB}
N -640 -40 -620 -40 {lab=ENB}
N -640 -240 -500 -240 {lab=ENB}
N -500 -240 -500 -40 {lab=ENB}
N -500 -40 -480 -40 {lab=ENB}
N -580 -70 -580 -110 {lab=VN}
C {lab_pin.sym} -580 -110 0 1 {name=l16 lab=VN}
N -580 -40 -580 -10 {lab=VSS}
N -580 -10 -580 20 {lab=VSS}
C {lab_pin.sym} -580 20 0 1 {name=l17 lab=VSS}
N -440 -70 -440 -110 {lab=SU}
C {lab_pin.sym} -440 -110 0 1 {name=l18 lab=SU}
N -440 -40 -440 -10 {lab=VSS}
N -440 -10 -440 20 {lab=VSS}
C {lab_pin.sym} -440 20 0 1 {name=l19 lab=VSS}
T {Holds VN at VSS
with EN low} -640 50 0 0 0.2 0.2 {layer=8}
T {Sinks the 0.1 uA of MS3
so the start-up branch
stays off with EN low} -500 50 0 0 0.2 0.2 {layer=8}

T {START-UP} -260 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 1 {name=MS1 w=1u l=1u ng=1}
N -220 -240 -220 -210 {lab=VSS}
N -220 -210 -220 120 {lab=VSS}
N -220 -270 -220 -310 {lab=VP}
C {lab_pin.sym} -220 -310 0 0 {name=l1 lab=VP}
T {Pulls the mirror gate
down while the loop
is off} -330 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -360 0 1 {name=MS3 w=0.15u l=80u ng=1}
N -80 -360 -80 -390 {lab=VDD}
N -80 -390 -80 -440 {lab=VDD}
N -40 -360 0 -360 {lab=VSS}
C {lab_pin.sym} 0 -360 0 1 {name=l2 lab=VSS}
T {Weak pull-up, about 0.1 uA} -220 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -120 0 1 {name=MS2 w=5u l=4u ng=1}
N -80 -120 -80 -90 {lab=VSS}
N -80 -90 -80 120 {lab=VSS}
N -80 -330 -80 -240 {lab=SU}
N -80 -240 -80 -150 {lab=SU}
N -180 -240 -80 -240 {lab=SU}
C {lab_wire.sym} -130 -240 0 0 {name=l3 lab=SU}
N -40 -120 120 -120 {lab=VN}
N 120 -120 120 -250 {lab=VN}
N 120 -250 180 -250 {lab=VN}
T {One tenth of MN1, holds SU low
once the loop runs} -200 -30 0 0 0.2 0.2 {layer=8}

T {CORE LOOP} 160 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 1 {name=MP1 w=20u l=2u ng=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=MP2 w=20u l=2u ng=4}
N 180 -360 180 -390 {lab=VDD}
N 180 -390 180 -440 {lab=VDD}
N 420 -360 420 -390 {lab=VDD}
N 420 -390 420 -440 {lab=VDD}
N 220 -360 340 -360 {lab=VP}
N 340 -360 380 -360 {lab=VP}
N 340 -360 340 -280 {lab=VP}
N 340 -280 420 -280 {lab=VP}
N 420 -330 420 -280 {lab=VP}
N 420 -280 420 -210 {lab=VP}
N 420 -210 420 -150 {lab=VP}
C {lab_wire.sym} 390 -280 0 0 {name=l4 lab=VP}
T {1:1 mirror, L = 2 um
for output resistance} 230 -428 0 0 0.2 0.2 {layer=8}
T {Mirror diode} 480 -410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 1 {name=MN1 w=50u l=4u ng=4}
N 180 -120 180 -90 {lab=VSS}
N 180 -90 180 120 {lab=VSS}
N 180 -330 180 -250 {lab=VN}
N 180 -250 180 -220 {lab=VN}
N 180 -220 180 -150 {lab=VN}
N 180 -220 260 -220 {lab=VN}
N 260 -220 260 -120 {lab=VN}
N 220 -120 260 -120 {lab=VN}
N 260 -120 340 -120 {lab=VN}
N 340 -120 380 -120 {lab=VN}
T {Diode in weak inversion
at 20 uA, L = 4 um
for matching} 200 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MN2_1 w=50u l=16u ng=4}
C {lab_pin.sym} 420 -120 0 1 {name=l5 lab=VSS}
N 420 -90 420 -40 {lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MN2_2 w=50u l=16u ng=4}
C {lab_pin.sym} 540 -120 0 1 {name=l6 lab=VSS}
N 540 -150 540 -210 {lab=VP}
N 500 -120 500 -180 {lab=VN}
N 540 -90 540 -40 {lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -120 0 0 {name=MN2_3 w=50u l=16u ng=4}
C {lab_pin.sym} 660 -120 0 1 {name=l7 lab=VSS}
N 660 -150 660 -210 {lab=VP}
N 620 -120 620 -180 {lab=VN}
N 660 -90 660 -40 {lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 0 {name=MN2_4 w=50u l=16u ng=4}
C {lab_pin.sym} 780 -120 0 1 {name=l8 lab=VSS}
N 780 -150 780 -210 {lab=VP}
N 740 -120 740 -180 {lab=VN}
N 780 -90 780 -40 {lab=VR}
N 340 -120 340 -180 {lab=VN}
N 340 -180 500 -180 {lab=VN}
N 500 -180 620 -180 {lab=VN}
N 620 -180 740 -180 {lab=VN}
N 740 -180 1100 -180 {lab=VN}
C {lab_wire.sym} 470 -180 0 0 {name=l9 lab=VN}
N 420 -210 540 -210 {lab=VP}
N 540 -210 660 -210 {lab=VP}
N 660 -210 780 -210 {lab=VP}
N 780 -210 860 -210 {lab=VP}
N 860 -210 980 -210 {lab=VP}
N 420 -40 480 -40 {lab=VR}
N 480 -40 540 -40 {lab=VR}
N 540 -40 660 -40 {lab=VR}
N 660 -40 780 -40 {lab=VR}
C {lab_wire.sym} 620 -40 0 0 {name=l10 lab=VR}
T {Four units, L = 16 um lowers
Vth and flattens its drift
over temperature} 640 10 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 480 20 0 0 {name=R1 w=2u l=9.5u b=0 body=VSS}
N 480 -40 480 -10 {lab=VR}
N 480 50 480 120 {lab=VSS}
T {About 1.3 kohm,
sets IREF} 350 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 860 -300 0 0 {name=RB w=0.5u l=96u b=9 body=VSS}
N 860 -440 860 -330 {lab=VDD}
N 860 -270 860 -210 {lab=VP}
T {About 500 kohm, drains MN2 leakage
so the loop can rest at zero current} 650 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 980 -300 2 0 {name=C1 w=30u l=30u}
N 980 -440 980 -330 {lab=VDD}
N 980 -270 980 -210 {lab=VP}
T {1.35 pF, holds the mirror
off while VDD ramps} 1000 -405 0 0 0.2 0.2 {layer=8}

T {OUTPUT SINK} 1060 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=MN3 w=50u l=4u ng=4}
N 1100 -180 1100 -120 {lab=VN}
N 1140 -120 1140 -90 {lab=VSS}
N 1140 -90 1140 120 {lab=VSS}
N 1140 -150 1140 -220 {lab=IREF}
N 1140 -220 1240 -220 {lab=IREF}
T {Copy of MN1} 1200 -60 0 0 0.2 0.2 {layer=8}
