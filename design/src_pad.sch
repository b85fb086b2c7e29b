v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=PAD}
C {iopin.sym} 600 -200 0 0 {name=p2 lab=VDD}
C {iopin.sym} 600 200 0 0 {name=p3 lab=VSS}
T {ESD JUNCTION} 0 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -90 0 0 {name=MESDP w=0.8u l=0.13u ng=1}
N 0 0 320 0 {lab=PAD}
N 320 -60 320 0 {lab=PAD}
N 320 -120 320 -200 {lab=VDD}
N 320 -90 380 -90 {lab=VDD}
N 380 -90 380 -200 {lab=VDD}
N 280 -90 240 -90 {lab=VDD}
N 240 -90 240 -200 {lab=VDD}
N 240 -200 320 -200 {lab=VDD}
N 320 -200 380 -200 {lab=VDD}
N 380 -200 600 -200 {lab=VDD}
T {MESDP: gate-to-VDD PMOS whose drain
stripe, 0.8 x 28.5 um, is the junction from
PAD to VDD, drawn as in rfin_pad} 420 -120 0 0 0.2 0.2 {}
T {The bond pad and the VSS shield are metal
alone in the extraction, so they have no
device here. VSS reaches the shield and a
substrate tie.} 0 80 0 0 0.2 0.2 {}
N 380 200 600 200 {lab=VSS}
C {lab_wire.sym} 480 200 0 0 {name=l1 lab=VSS}
