v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by design/schematics.py from design/src/lna_input.dev. Edit that file, not this one.} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=SRC}
C {opin.sym} 280 -60 0 0 {name=p3 lab=OUT}
C {ipin.sym} 420 -60 0 0 {name=p4 lab=VG}
C {ipin.sym} 560 -60 0 0 {name=p5 lab=VCAS}
C {ipin.sym} 700 -60 0 0 {name=p6 lab=BAND}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} 980 -60 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 80 0 0 {name=M1_1 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 60 50 0 1 {name=l16 lab=CASC}
C {lab_pin.sym} 20 80 0 0 {name=l17 lab=RFIN}
C {lab_pin.sym} 60 110 0 1 {name=l18 lab=SRC}
C {lab_pin.sym} 60 80 0 1 {name=l19 lab=VSS}
T {20 copies so the 40 ohm rgo of each falls to 2 ohm in parallel; 300 um at 4.6 mA holds the L2 real-part match} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 80 0 0 {name=M1_2 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 420 50 0 1 {name=l22 lab=CASC}
C {lab_pin.sym} 380 80 0 0 {name=l23 lab=RFIN}
C {lab_pin.sym} 420 110 0 1 {name=l24 lab=SRC}
C {lab_pin.sym} 420 80 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 80 0 0 {name=M1_3 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 780 50 0 1 {name=l27 lab=CASC}
C {lab_pin.sym} 740 80 0 0 {name=l28 lab=RFIN}
C {lab_pin.sym} 780 110 0 1 {name=l29 lab=SRC}
C {lab_pin.sym} 780 80 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 80 0 0 {name=M1_4 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1140 50 0 1 {name=l32 lab=CASC}
C {lab_pin.sym} 1100 80 0 0 {name=l33 lab=RFIN}
C {lab_pin.sym} 1140 110 0 1 {name=l34 lab=SRC}
C {lab_pin.sym} 1140 80 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1480 80 0 0 {name=M1_5 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1500 50 0 1 {name=l37 lab=CASC}
C {lab_pin.sym} 1460 80 0 0 {name=l38 lab=RFIN}
C {lab_pin.sym} 1500 110 0 1 {name=l39 lab=SRC}
C {lab_pin.sym} 1500 80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1840 80 0 0 {name=M1_6 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1860 50 0 1 {name=l42 lab=CASC}
C {lab_pin.sym} 1820 80 0 0 {name=l43 lab=RFIN}
C {lab_pin.sym} 1860 110 0 1 {name=l44 lab=SRC}
C {lab_pin.sym} 1860 80 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 280 0 0 {name=M1_7 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 60 250 0 1 {name=l47 lab=CASC}
C {lab_pin.sym} 20 280 0 0 {name=l48 lab=RFIN}
C {lab_pin.sym} 60 310 0 1 {name=l49 lab=SRC}
C {lab_pin.sym} 60 280 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 280 0 0 {name=M1_8 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 420 250 0 1 {name=l52 lab=CASC}
C {lab_pin.sym} 380 280 0 0 {name=l53 lab=RFIN}
C {lab_pin.sym} 420 310 0 1 {name=l54 lab=SRC}
C {lab_pin.sym} 420 280 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 280 0 0 {name=M1_9 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 780 250 0 1 {name=l57 lab=CASC}
C {lab_pin.sym} 740 280 0 0 {name=l58 lab=RFIN}
C {lab_pin.sym} 780 310 0 1 {name=l59 lab=SRC}
C {lab_pin.sym} 780 280 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 280 0 0 {name=M1_10 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1140 250 0 1 {name=l62 lab=CASC}
C {lab_pin.sym} 1100 280 0 0 {name=l63 lab=RFIN}
C {lab_pin.sym} 1140 310 0 1 {name=l64 lab=SRC}
C {lab_pin.sym} 1140 280 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1480 280 0 0 {name=M1_11 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1500 250 0 1 {name=l67 lab=CASC}
C {lab_pin.sym} 1460 280 0 0 {name=l68 lab=RFIN}
C {lab_pin.sym} 1500 310 0 1 {name=l69 lab=SRC}
C {lab_pin.sym} 1500 280 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1840 280 0 0 {name=M1_12 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1860 250 0 1 {name=l72 lab=CASC}
C {lab_pin.sym} 1820 280 0 0 {name=l73 lab=RFIN}
C {lab_pin.sym} 1860 310 0 1 {name=l74 lab=SRC}
C {lab_pin.sym} 1860 280 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 480 0 0 {name=M1_13 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 60 450 0 1 {name=l77 lab=CASC}
C {lab_pin.sym} 20 480 0 0 {name=l78 lab=RFIN}
C {lab_pin.sym} 60 510 0 1 {name=l79 lab=SRC}
C {lab_pin.sym} 60 480 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 480 0 0 {name=M1_14 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 420 450 0 1 {name=l82 lab=CASC}
C {lab_pin.sym} 380 480 0 0 {name=l83 lab=RFIN}
C {lab_pin.sym} 420 510 0 1 {name=l84 lab=SRC}
C {lab_pin.sym} 420 480 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 480 0 0 {name=M1_15 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 780 450 0 1 {name=l87 lab=CASC}
C {lab_pin.sym} 740 480 0 0 {name=l88 lab=RFIN}
C {lab_pin.sym} 780 510 0 1 {name=l89 lab=SRC}
C {lab_pin.sym} 780 480 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 480 0 0 {name=M1_16 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1140 450 0 1 {name=l92 lab=CASC}
C {lab_pin.sym} 1100 480 0 0 {name=l93 lab=RFIN}
C {lab_pin.sym} 1140 510 0 1 {name=l94 lab=SRC}
C {lab_pin.sym} 1140 480 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1480 480 0 0 {name=M1_17 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1500 450 0 1 {name=l97 lab=CASC}
C {lab_pin.sym} 1460 480 0 0 {name=l98 lab=RFIN}
C {lab_pin.sym} 1500 510 0 1 {name=l99 lab=SRC}
C {lab_pin.sym} 1500 480 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1840 480 0 0 {name=M1_18 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 1860 450 0 1 {name=l102 lab=CASC}
C {lab_pin.sym} 1820 480 0 0 {name=l103 lab=RFIN}
C {lab_pin.sym} 1860 510 0 1 {name=l104 lab=SRC}
C {lab_pin.sym} 1860 480 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 680 0 0 {name=M1_19 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 60 650 0 1 {name=l107 lab=CASC}
C {lab_pin.sym} 20 680 0 0 {name=l108 lab=RFIN}
C {lab_pin.sym} 60 710 0 1 {name=l109 lab=SRC}
C {lab_pin.sym} 60 680 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 680 0 0 {name=M1_20 w=15u l=0.13u ng=6 rfmode=1}
C {lab_pin.sym} 420 650 0 1 {name=l112 lab=CASC}
C {lab_pin.sym} 380 680 0 0 {name=l113 lab=RFIN}
C {lab_pin.sym} 420 710 0 1 {name=l114 lab=SRC}
C {lab_pin.sym} 420 680 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 680 0 0 {name=M2_1 w=15u l=0.13u ng=6}
C {lab_pin.sym} 780 650 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 740 680 0 0 {name=l118 lab=VCAS}
C {lab_pin.sym} 780 710 0 1 {name=l119 lab=CASC}
C {lab_pin.sym} 780 680 0 1 {name=l120 lab=VSS}
T {same unit as M1 so each pair shares diffusion} 800 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 680 0 0 {name=M2_2 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1140 650 0 1 {name=l123 lab=OUT}
C {lab_pin.sym} 1100 680 0 0 {name=l124 lab=VCAS}
C {lab_pin.sym} 1140 710 0 1 {name=l125 lab=CASC}
C {lab_pin.sym} 1140 680 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 680 0 0 {name=M2_3 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1500 650 0 1 {name=l128 lab=OUT}
C {lab_pin.sym} 1460 680 0 0 {name=l129 lab=VCAS}
C {lab_pin.sym} 1500 710 0 1 {name=l130 lab=CASC}
C {lab_pin.sym} 1500 680 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 680 0 0 {name=M2_4 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1860 650 0 1 {name=l133 lab=OUT}
C {lab_pin.sym} 1820 680 0 0 {name=l134 lab=VCAS}
C {lab_pin.sym} 1860 710 0 1 {name=l135 lab=CASC}
C {lab_pin.sym} 1860 680 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 880 0 0 {name=M2_5 w=15u l=0.13u ng=6}
C {lab_pin.sym} 60 850 0 1 {name=l138 lab=OUT}
C {lab_pin.sym} 20 880 0 0 {name=l139 lab=VCAS}
C {lab_pin.sym} 60 910 0 1 {name=l140 lab=CASC}
C {lab_pin.sym} 60 880 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M2_6 w=15u l=0.13u ng=6}
C {lab_pin.sym} 420 850 0 1 {name=l143 lab=OUT}
C {lab_pin.sym} 380 880 0 0 {name=l144 lab=VCAS}
C {lab_pin.sym} 420 910 0 1 {name=l145 lab=CASC}
C {lab_pin.sym} 420 880 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=M2_7 w=15u l=0.13u ng=6}
C {lab_pin.sym} 780 850 0 1 {name=l148 lab=OUT}
C {lab_pin.sym} 740 880 0 0 {name=l149 lab=VCAS}
C {lab_pin.sym} 780 910 0 1 {name=l150 lab=CASC}
C {lab_pin.sym} 780 880 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 880 0 0 {name=M2_8 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1140 850 0 1 {name=l153 lab=OUT}
C {lab_pin.sym} 1100 880 0 0 {name=l154 lab=VCAS}
C {lab_pin.sym} 1140 910 0 1 {name=l155 lab=CASC}
C {lab_pin.sym} 1140 880 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 880 0 0 {name=M2_9 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1500 850 0 1 {name=l158 lab=OUT}
C {lab_pin.sym} 1460 880 0 0 {name=l159 lab=VCAS}
C {lab_pin.sym} 1500 910 0 1 {name=l160 lab=CASC}
C {lab_pin.sym} 1500 880 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 880 0 0 {name=M2_10 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1860 850 0 1 {name=l163 lab=OUT}
C {lab_pin.sym} 1820 880 0 0 {name=l164 lab=VCAS}
C {lab_pin.sym} 1860 910 0 1 {name=l165 lab=CASC}
C {lab_pin.sym} 1860 880 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1080 0 0 {name=M2_11 w=15u l=0.13u ng=6}
C {lab_pin.sym} 60 1050 0 1 {name=l168 lab=OUT}
C {lab_pin.sym} 20 1080 0 0 {name=l169 lab=VCAS}
C {lab_pin.sym} 60 1110 0 1 {name=l170 lab=CASC}
C {lab_pin.sym} 60 1080 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=M2_12 w=15u l=0.13u ng=6}
C {lab_pin.sym} 420 1050 0 1 {name=l173 lab=OUT}
C {lab_pin.sym} 380 1080 0 0 {name=l174 lab=VCAS}
C {lab_pin.sym} 420 1110 0 1 {name=l175 lab=CASC}
C {lab_pin.sym} 420 1080 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1080 0 0 {name=M2_13 w=15u l=0.13u ng=6}
C {lab_pin.sym} 780 1050 0 1 {name=l178 lab=OUT}
C {lab_pin.sym} 740 1080 0 0 {name=l179 lab=VCAS}
C {lab_pin.sym} 780 1110 0 1 {name=l180 lab=CASC}
C {lab_pin.sym} 780 1080 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1080 0 0 {name=M2_14 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1140 1050 0 1 {name=l183 lab=OUT}
C {lab_pin.sym} 1100 1080 0 0 {name=l184 lab=VCAS}
C {lab_pin.sym} 1140 1110 0 1 {name=l185 lab=CASC}
C {lab_pin.sym} 1140 1080 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1080 0 0 {name=M2_15 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1500 1050 0 1 {name=l188 lab=OUT}
C {lab_pin.sym} 1460 1080 0 0 {name=l189 lab=VCAS}
C {lab_pin.sym} 1500 1110 0 1 {name=l190 lab=CASC}
C {lab_pin.sym} 1500 1080 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1080 0 0 {name=M2_16 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1860 1050 0 1 {name=l193 lab=OUT}
C {lab_pin.sym} 1820 1080 0 0 {name=l194 lab=VCAS}
C {lab_pin.sym} 1860 1110 0 1 {name=l195 lab=CASC}
C {lab_pin.sym} 1860 1080 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1280 0 0 {name=M2_17 w=15u l=0.13u ng=6}
C {lab_pin.sym} 60 1250 0 1 {name=l198 lab=OUT}
C {lab_pin.sym} 20 1280 0 0 {name=l199 lab=VCAS}
C {lab_pin.sym} 60 1310 0 1 {name=l200 lab=CASC}
C {lab_pin.sym} 60 1280 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=M2_18 w=15u l=0.13u ng=6}
C {lab_pin.sym} 420 1250 0 1 {name=l203 lab=OUT}
C {lab_pin.sym} 380 1280 0 0 {name=l204 lab=VCAS}
C {lab_pin.sym} 420 1310 0 1 {name=l205 lab=CASC}
C {lab_pin.sym} 420 1280 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1280 0 0 {name=M2_19 w=15u l=0.13u ng=6}
C {lab_pin.sym} 780 1250 0 1 {name=l208 lab=OUT}
C {lab_pin.sym} 740 1280 0 0 {name=l209 lab=VCAS}
C {lab_pin.sym} 780 1310 0 1 {name=l210 lab=CASC}
C {lab_pin.sym} 780 1280 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1280 0 0 {name=M2_20 w=15u l=0.13u ng=6}
C {lab_pin.sym} 1140 1250 0 1 {name=l213 lab=OUT}
C {lab_pin.sym} 1100 1280 0 0 {name=l214 lab=VCAS}
C {lab_pin.sym} 1140 1310 0 1 {name=l215 lab=CASC}
C {lab_pin.sym} 1140 1280 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/rppd.sym} 1480 1280 0 0 {name=RG w=0.5u l=38u b=0 body=VSS}
C {lab_pin.sym} 1480 1250 0 0 {name=l218 lab=VG}
C {lab_pin.sym} 1480 1310 0 0 {name=l219 lab=RFIN}
T {20 kohm, quiet against 50 ohm and 1 us with a 47 pF board DC block} 1520 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 1280 0 0 {name=CCAS w=50u l=50u}
C {lab_pin.sym} 1840 1250 0 0 {name=l222 lab=VCAS}
C {lab_pin.sym} 1840 1310 0 0 {name=l223 lab=VSS}
T {VCAS held at RF ground} 1880 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1480 0 0 {name=CEXT w=5u l=5u}
C {lab_pin.sym} 40 1450 0 0 {name=l226 lab=RFIN}
C {lab_pin.sym} 40 1510 0 0 {name=l227 lab=SRC}
T {fixed Cext, completes the L1 match with M1 at 2.5 mA} 80 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1480 0 0 {name=CSW w=17u l=17u}
C {lab_pin.sym} 400 1450 0 0 {name=l230 lab=RFIN}
C {lab_pin.sym} 400 1510 0 0 {name=l231 lab=XSW}
T {switched Cext, added in L2} 440 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1480 0 0 {name=MSW w=160u l=0.13u ng=32}
C {lab_pin.sym} 780 1450 0 1 {name=l234 lab=XSW}
C {lab_pin.sym} 740 1480 0 0 {name=l235 lab=BANDB}
C {lab_pin.sym} 780 1510 0 1 {name=l236 lab=SRC}
C {lab_pin.sym} 780 1480 0 1 {name=l237 lab=VSS}
T {Ron 6 ohm, well under 1/(50 w Csw) in L2} 800 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1480 0 0 {name=MPU w=0.5u l=2u ng=1}
C {lab_pin.sym} 1140 1510 0 1 {name=l240 lab=XSW}
C {lab_pin.sym} 1100 1480 0 0 {name=l241 lab=BANDB}
C {lab_pin.sym} 1140 1450 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1140 1480 0 1 {name=l243 lab=VDD}
T {weak pull-up keeps XSW near VDD in L1} 1160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1480 0 0 {name=MNI w=1u l=0.13u ng=1}
C {lab_pin.sym} 1500 1450 0 1 {name=l246 lab=BANDB}
C {lab_pin.sym} 1460 1480 0 0 {name=l247 lab=BAND}
C {lab_pin.sym} 1500 1510 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 1500 1480 0 1 {name=l249 lab=VSS}
T {local BAND inverter} 1520 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1480 0 0 {name=MPI w=2u l=0.13u ng=1}
C {lab_pin.sym} 1860 1510 0 1 {name=l252 lab=BANDB}
C {lab_pin.sym} 1820 1480 0 0 {name=l253 lab=BAND}
C {lab_pin.sym} 1860 1450 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1860 1480 0 1 {name=l255 lab=VDD}
T {local BAND inverter} 1880 1520 0 0 0.2 0.2 {}
