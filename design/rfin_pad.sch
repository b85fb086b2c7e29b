v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=PAD}
C {iopin.sym} 600 -200 0 0 {name=p2 lab=VDD}
C {iopin.sym} 600 200 0 0 {name=p3 lab=VSS}
T {ESD JUNCTIONS} 0 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -90 0 0 {name=MESDP w=0.8u l=0.13u ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=MESDN w=0.8u l=0.13u ng=1}
N 0 0 320 0 {lab=PAD}
N 320 -60 320 0 {lab=PAD}
N 320 0 320 60 {lab=PAD}
N 320 -120 320 -200 {lab=VDD}
N 320 -90 380 -90 {lab=VDD}
N 380 -90 380 -200 {lab=VDD}
N 280 -90 240 -90 {lab=VDD}
N 240 -90 240 -200 {lab=VDD}
N 240 -200 320 -200 {lab=VDD}
N 320 -200 380 -200 {lab=VDD}
N 380 -200 600 -200 {lab=VDD}
N 320 120 320 200 {lab=VSS}
N 320 90 380 90 {lab=VSS}
N 380 90 380 200 {lab=VSS}
N 280 90 240 90 {lab=VSS}
N 240 90 240 200 {lab=VSS}
N 240 200 320 200 {lab=VSS}
N 320 200 380 200 {lab=VSS}
N 380 200 600 200 {lab=VSS}
T {MESDP: gate-to-VDD PMOS, its drain
stripe the junction from PAD to VDD.
Drawn 0.8 x 28.5 um: the 58.6 um perimeter
of the kit's 2 kV diode on 23 um2, which
keeps PAD under 100 fF at ss_hot} 420 -150 0 0 0.2 0.2 {}
T {MESDN: gate-grounded NMOS, its drain
stripe the junction from PAD to VSS,
sized as MESDP. W is small because the
gate only adds overlap capacitance} 420 60 0 0 0.2 0.2 {}
T {The bond pad and the VSS shield are metal
alone in the extraction, so they have no
device here} 0 260 0 0 0.2 0.2 {}
