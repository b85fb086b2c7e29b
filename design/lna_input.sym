v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
T {@symname} -60 130 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RFIN dir=in}
L 4 -100 0 -80 0 {}
T {RFIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VG dir=in}
L 4 -100 20 -80 20 {}
T {VG} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VCAS dir=in}
L 4 -100 40 -80 40 {}
T {VCAS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BAND dir=in}
L 4 -100 60 -80 60 {}
T {BAND} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=L5 dir=in}
L 4 -100 80 -80 80 {}
T {L5} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=EN dir=in}
L 4 -100 100 -80 100 {}
T {EN} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SRC dir=inout}
L 4 100 0 80 0 {}
T {SRC} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=out}
L 4 100 20 80 20 {}
T {OUT} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 4 100 40 80 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 100 60 80 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
