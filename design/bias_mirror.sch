v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by design/schematics.py from design/src/bias_mirror.dev. Edit that file, not this one.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=IREF}
C {opin.sym} 140 -60 0 0 {name=p2 lab=VG}
C {opin.sym} 280 -60 0 0 {name=p3 lab=VCAS}
C {ipin.sym} 420 -60 0 0 {name=p4 lab=BAND}
C {iopin.sym} 560 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 700 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 80 0 0 {name=MREF_1 w=4u l=1u ng=1}
C {lab_pin.sym} 60 110 0 1 {name=l14 lab=REFMID}
C {lab_pin.sym} 20 80 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 60 50 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 60 80 0 1 {name=l17 lab=VDD}
T {2.5 uA unit, wide so two PMOS Vdsat fit above VG at 1.08 V} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=MREF_2 w=4u l=1u ng=1}
C {lab_pin.sym} 420 110 0 1 {name=l20 lab=REFMID}
C {lab_pin.sym} 380 80 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} 420 50 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 80 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=MREF_3 w=4u l=1u ng=1}
C {lab_pin.sym} 780 110 0 1 {name=l25 lab=REFMID}
C {lab_pin.sym} 740 80 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 780 50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 80 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=MREF_4 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 110 0 1 {name=l30 lab=REFMID}
C {lab_pin.sym} 1100 80 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 1140 50 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1140 80 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 80 0 0 {name=MREF_5 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 110 0 1 {name=l35 lab=REFMID}
C {lab_pin.sym} 1460 80 0 0 {name=l36 lab=IREF}
C {lab_pin.sym} 1500 50 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1500 80 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 80 0 0 {name=MREF_6 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 110 0 1 {name=l40 lab=REFMID}
C {lab_pin.sym} 1820 80 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 1860 50 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1860 80 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 280 0 0 {name=MREF_7 w=4u l=1u ng=1}
C {lab_pin.sym} 60 310 0 1 {name=l45 lab=REFMID}
C {lab_pin.sym} 20 280 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 60 250 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 60 280 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=MREF_8 w=4u l=1u ng=1}
C {lab_pin.sym} 420 310 0 1 {name=l50 lab=REFMID}
C {lab_pin.sym} 380 280 0 0 {name=l51 lab=IREF}
C {lab_pin.sym} 420 250 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 420 280 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 280 0 0 {name=MREFC_1 w=8u l=1u ng=2}
C {lab_pin.sym} 780 310 0 1 {name=l55 lab=IREF}
C {lab_pin.sym} 740 280 0 0 {name=l56 lab=VPC}
C {lab_pin.sym} 780 250 0 1 {name=l57 lab=REFMID}
C {lab_pin.sym} 780 280 0 1 {name=l58 lab=VDD}
T {holds MREF at the VSD of the output sources} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 280 0 0 {name=MREFC_2 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 310 0 1 {name=l61 lab=IREF}
C {lab_pin.sym} 1100 280 0 0 {name=l62 lab=VPC}
C {lab_pin.sym} 1140 250 0 1 {name=l63 lab=REFMID}
C {lab_pin.sym} 1140 280 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 280 0 0 {name=MREFC_3 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 310 0 1 {name=l66 lab=IREF}
C {lab_pin.sym} 1460 280 0 0 {name=l67 lab=VPC}
C {lab_pin.sym} 1500 250 0 1 {name=l68 lab=REFMID}
C {lab_pin.sym} 1500 280 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 280 0 0 {name=MREFC_4 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 310 0 1 {name=l71 lab=IREF}
C {lab_pin.sym} 1820 280 0 0 {name=l72 lab=VPC}
C {lab_pin.sym} 1860 250 0 1 {name=l73 lab=REFMID}
C {lab_pin.sym} 1860 280 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 480 0 0 {name=MREFC_5 w=8u l=1u ng=2}
C {lab_pin.sym} 60 510 0 1 {name=l76 lab=IREF}
C {lab_pin.sym} 20 480 0 0 {name=l77 lab=VPC}
C {lab_pin.sym} 60 450 0 1 {name=l78 lab=REFMID}
C {lab_pin.sym} 60 480 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MREFC_6 w=8u l=1u ng=2}
C {lab_pin.sym} 420 510 0 1 {name=l81 lab=IREF}
C {lab_pin.sym} 380 480 0 0 {name=l82 lab=VPC}
C {lab_pin.sym} 420 450 0 1 {name=l83 lab=REFMID}
C {lab_pin.sym} 420 480 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 480 0 0 {name=MREFC_7 w=8u l=1u ng=2}
C {lab_pin.sym} 780 510 0 1 {name=l86 lab=IREF}
C {lab_pin.sym} 740 480 0 0 {name=l87 lab=VPC}
C {lab_pin.sym} 780 450 0 1 {name=l88 lab=REFMID}
C {lab_pin.sym} 780 480 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 480 0 0 {name=MREFC_8 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 510 0 1 {name=l91 lab=IREF}
C {lab_pin.sym} 1100 480 0 0 {name=l92 lab=VPC}
C {lab_pin.sym} 1140 450 0 1 {name=l93 lab=REFMID}
C {lab_pin.sym} 1140 480 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 480 0 0 {name=MSRCA_1 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 510 0 1 {name=l96 lab=MIDA}
C {lab_pin.sym} 1460 480 0 0 {name=l97 lab=IREF}
C {lab_pin.sym} 1500 450 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1500 480 0 1 {name=l99 lab=VDD}
T {55 uA, about 2.5 mA in M1} 1520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 480 0 0 {name=MSRCA_2 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 510 0 1 {name=l102 lab=MIDA}
C {lab_pin.sym} 1820 480 0 0 {name=l103 lab=IREF}
C {lab_pin.sym} 1860 450 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1860 480 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 680 0 0 {name=MSRCA_3 w=4u l=1u ng=1}
C {lab_pin.sym} 60 710 0 1 {name=l107 lab=MIDA}
C {lab_pin.sym} 20 680 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 60 650 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 60 680 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=MSRCA_4 w=4u l=1u ng=1}
C {lab_pin.sym} 420 710 0 1 {name=l112 lab=MIDA}
C {lab_pin.sym} 380 680 0 0 {name=l113 lab=IREF}
C {lab_pin.sym} 420 650 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 680 0 0 {name=MSRCA_5 w=4u l=1u ng=1}
C {lab_pin.sym} 780 710 0 1 {name=l117 lab=MIDA}
C {lab_pin.sym} 740 680 0 0 {name=l118 lab=IREF}
C {lab_pin.sym} 780 650 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 780 680 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 680 0 0 {name=MSRCA_6 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 710 0 1 {name=l122 lab=MIDA}
C {lab_pin.sym} 1100 680 0 0 {name=l123 lab=IREF}
C {lab_pin.sym} 1140 650 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1140 680 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 680 0 0 {name=MSRCA_7 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 710 0 1 {name=l127 lab=MIDA}
C {lab_pin.sym} 1460 680 0 0 {name=l128 lab=IREF}
C {lab_pin.sym} 1500 650 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1500 680 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 680 0 0 {name=MSRCA_8 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 710 0 1 {name=l132 lab=MIDA}
C {lab_pin.sym} 1820 680 0 0 {name=l133 lab=IREF}
C {lab_pin.sym} 1860 650 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1860 680 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 880 0 0 {name=MSRCA_9 w=4u l=1u ng=1}
C {lab_pin.sym} 60 910 0 1 {name=l137 lab=MIDA}
C {lab_pin.sym} 20 880 0 0 {name=l138 lab=IREF}
C {lab_pin.sym} 60 850 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 60 880 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MSRCA_10 w=4u l=1u ng=1}
C {lab_pin.sym} 420 910 0 1 {name=l142 lab=MIDA}
C {lab_pin.sym} 380 880 0 0 {name=l143 lab=IREF}
C {lab_pin.sym} 420 850 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 420 880 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 880 0 0 {name=MSRCA_11 w=4u l=1u ng=1}
C {lab_pin.sym} 780 910 0 1 {name=l147 lab=MIDA}
C {lab_pin.sym} 740 880 0 0 {name=l148 lab=IREF}
C {lab_pin.sym} 780 850 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 780 880 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 880 0 0 {name=MSRCA_12 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 910 0 1 {name=l152 lab=MIDA}
C {lab_pin.sym} 1100 880 0 0 {name=l153 lab=IREF}
C {lab_pin.sym} 1140 850 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1140 880 0 1 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 880 0 0 {name=MSRCA_13 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 910 0 1 {name=l157 lab=MIDA}
C {lab_pin.sym} 1460 880 0 0 {name=l158 lab=IREF}
C {lab_pin.sym} 1500 850 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1500 880 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 880 0 0 {name=MSRCA_14 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 910 0 1 {name=l162 lab=MIDA}
C {lab_pin.sym} 1820 880 0 0 {name=l163 lab=IREF}
C {lab_pin.sym} 1860 850 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1860 880 0 1 {name=l165 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1080 0 0 {name=MSRCA_15 w=4u l=1u ng=1}
C {lab_pin.sym} 60 1110 0 1 {name=l167 lab=MIDA}
C {lab_pin.sym} 20 1080 0 0 {name=l168 lab=IREF}
C {lab_pin.sym} 60 1050 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 60 1080 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1080 0 0 {name=MSRCA_16 w=4u l=1u ng=1}
C {lab_pin.sym} 420 1110 0 1 {name=l172 lab=MIDA}
C {lab_pin.sym} 380 1080 0 0 {name=l173 lab=IREF}
C {lab_pin.sym} 420 1050 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 420 1080 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1080 0 0 {name=MSRCA_17 w=4u l=1u ng=1}
C {lab_pin.sym} 780 1110 0 1 {name=l177 lab=MIDA}
C {lab_pin.sym} 740 1080 0 0 {name=l178 lab=IREF}
C {lab_pin.sym} 780 1050 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 780 1080 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1080 0 0 {name=MSRCA_18 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 1110 0 1 {name=l182 lab=MIDA}
C {lab_pin.sym} 1100 1080 0 0 {name=l183 lab=IREF}
C {lab_pin.sym} 1140 1050 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1140 1080 0 1 {name=l185 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1080 0 0 {name=MSRCA_19 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 1110 0 1 {name=l187 lab=MIDA}
C {lab_pin.sym} 1460 1080 0 0 {name=l188 lab=IREF}
C {lab_pin.sym} 1500 1050 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1500 1080 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1080 0 0 {name=MSRCA_20 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 1110 0 1 {name=l192 lab=MIDA}
C {lab_pin.sym} 1820 1080 0 0 {name=l193 lab=IREF}
C {lab_pin.sym} 1860 1050 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 1860 1080 0 1 {name=l195 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1280 0 0 {name=MSRCA_21 w=4u l=1u ng=1}
C {lab_pin.sym} 60 1310 0 1 {name=l197 lab=MIDA}
C {lab_pin.sym} 20 1280 0 0 {name=l198 lab=IREF}
C {lab_pin.sym} 60 1250 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 60 1280 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1280 0 0 {name=MSRCA_22 w=4u l=1u ng=1}
C {lab_pin.sym} 420 1310 0 1 {name=l202 lab=MIDA}
C {lab_pin.sym} 380 1280 0 0 {name=l203 lab=IREF}
C {lab_pin.sym} 420 1250 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 420 1280 0 1 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1280 0 0 {name=MCASA_1 w=8u l=1u ng=2}
C {lab_pin.sym} 780 1310 0 1 {name=l207 lab=VG}
C {lab_pin.sym} 740 1280 0 0 {name=l208 lab=VPC}
C {lab_pin.sym} 780 1250 0 1 {name=l209 lab=MIDA}
C {lab_pin.sym} 780 1280 0 1 {name=l210 lab=VDD}
T {half the source density for a low Vdsat} 800 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1280 0 0 {name=MCASA_2 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 1310 0 1 {name=l213 lab=VG}
C {lab_pin.sym} 1100 1280 0 0 {name=l214 lab=VPC}
C {lab_pin.sym} 1140 1250 0 1 {name=l215 lab=MIDA}
C {lab_pin.sym} 1140 1280 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1280 0 0 {name=MCASA_3 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 1310 0 1 {name=l218 lab=VG}
C {lab_pin.sym} 1460 1280 0 0 {name=l219 lab=VPC}
C {lab_pin.sym} 1500 1250 0 1 {name=l220 lab=MIDA}
C {lab_pin.sym} 1500 1280 0 1 {name=l221 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1280 0 0 {name=MCASA_4 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 1310 0 1 {name=l223 lab=VG}
C {lab_pin.sym} 1820 1280 0 0 {name=l224 lab=VPC}
C {lab_pin.sym} 1860 1250 0 1 {name=l225 lab=MIDA}
C {lab_pin.sym} 1860 1280 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1480 0 0 {name=MCASA_5 w=8u l=1u ng=2}
C {lab_pin.sym} 60 1510 0 1 {name=l228 lab=VG}
C {lab_pin.sym} 20 1480 0 0 {name=l229 lab=VPC}
C {lab_pin.sym} 60 1450 0 1 {name=l230 lab=MIDA}
C {lab_pin.sym} 60 1480 0 1 {name=l231 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1480 0 0 {name=MCASA_6 w=8u l=1u ng=2}
C {lab_pin.sym} 420 1510 0 1 {name=l233 lab=VG}
C {lab_pin.sym} 380 1480 0 0 {name=l234 lab=VPC}
C {lab_pin.sym} 420 1450 0 1 {name=l235 lab=MIDA}
C {lab_pin.sym} 420 1480 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1480 0 0 {name=MCASA_7 w=8u l=1u ng=2}
C {lab_pin.sym} 780 1510 0 1 {name=l238 lab=VG}
C {lab_pin.sym} 740 1480 0 0 {name=l239 lab=VPC}
C {lab_pin.sym} 780 1450 0 1 {name=l240 lab=MIDA}
C {lab_pin.sym} 780 1480 0 1 {name=l241 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1480 0 0 {name=MCASA_8 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 1510 0 1 {name=l243 lab=VG}
C {lab_pin.sym} 1100 1480 0 0 {name=l244 lab=VPC}
C {lab_pin.sym} 1140 1450 0 1 {name=l245 lab=MIDA}
C {lab_pin.sym} 1140 1480 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1480 0 0 {name=MCASA_9 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 1510 0 1 {name=l248 lab=VG}
C {lab_pin.sym} 1460 1480 0 0 {name=l249 lab=VPC}
C {lab_pin.sym} 1500 1450 0 1 {name=l250 lab=MIDA}
C {lab_pin.sym} 1500 1480 0 1 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1480 0 0 {name=MCASA_10 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 1510 0 1 {name=l253 lab=VG}
C {lab_pin.sym} 1820 1480 0 0 {name=l254 lab=VPC}
C {lab_pin.sym} 1860 1450 0 1 {name=l255 lab=MIDA}
C {lab_pin.sym} 1860 1480 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1680 0 0 {name=MCASA_11 w=8u l=1u ng=2}
C {lab_pin.sym} 60 1710 0 1 {name=l258 lab=VG}
C {lab_pin.sym} 20 1680 0 0 {name=l259 lab=VPC}
C {lab_pin.sym} 60 1650 0 1 {name=l260 lab=MIDA}
C {lab_pin.sym} 60 1680 0 1 {name=l261 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1680 0 0 {name=MCASA_12 w=8u l=1u ng=2}
C {lab_pin.sym} 420 1710 0 1 {name=l263 lab=VG}
C {lab_pin.sym} 380 1680 0 0 {name=l264 lab=VPC}
C {lab_pin.sym} 420 1650 0 1 {name=l265 lab=MIDA}
C {lab_pin.sym} 420 1680 0 1 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1680 0 0 {name=MCASA_13 w=8u l=1u ng=2}
C {lab_pin.sym} 780 1710 0 1 {name=l268 lab=VG}
C {lab_pin.sym} 740 1680 0 0 {name=l269 lab=VPC}
C {lab_pin.sym} 780 1650 0 1 {name=l270 lab=MIDA}
C {lab_pin.sym} 780 1680 0 1 {name=l271 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1680 0 0 {name=MCASA_14 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 1710 0 1 {name=l273 lab=VG}
C {lab_pin.sym} 1100 1680 0 0 {name=l274 lab=VPC}
C {lab_pin.sym} 1140 1650 0 1 {name=l275 lab=MIDA}
C {lab_pin.sym} 1140 1680 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1680 0 0 {name=MCASA_15 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 1710 0 1 {name=l278 lab=VG}
C {lab_pin.sym} 1460 1680 0 0 {name=l279 lab=VPC}
C {lab_pin.sym} 1500 1650 0 1 {name=l280 lab=MIDA}
C {lab_pin.sym} 1500 1680 0 1 {name=l281 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1680 0 0 {name=MCASA_16 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 1710 0 1 {name=l283 lab=VG}
C {lab_pin.sym} 1820 1680 0 0 {name=l284 lab=VPC}
C {lab_pin.sym} 1860 1650 0 1 {name=l285 lab=MIDA}
C {lab_pin.sym} 1860 1680 0 1 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1880 0 0 {name=MCASA_17 w=8u l=1u ng=2}
C {lab_pin.sym} 60 1910 0 1 {name=l288 lab=VG}
C {lab_pin.sym} 20 1880 0 0 {name=l289 lab=VPC}
C {lab_pin.sym} 60 1850 0 1 {name=l290 lab=MIDA}
C {lab_pin.sym} 60 1880 0 1 {name=l291 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1880 0 0 {name=MCASA_18 w=8u l=1u ng=2}
C {lab_pin.sym} 420 1910 0 1 {name=l293 lab=VG}
C {lab_pin.sym} 380 1880 0 0 {name=l294 lab=VPC}
C {lab_pin.sym} 420 1850 0 1 {name=l295 lab=MIDA}
C {lab_pin.sym} 420 1880 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1880 0 0 {name=MCASA_19 w=8u l=1u ng=2}
C {lab_pin.sym} 780 1910 0 1 {name=l298 lab=VG}
C {lab_pin.sym} 740 1880 0 0 {name=l299 lab=VPC}
C {lab_pin.sym} 780 1850 0 1 {name=l300 lab=MIDA}
C {lab_pin.sym} 780 1880 0 1 {name=l301 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1880 0 0 {name=MCASA_20 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 1910 0 1 {name=l303 lab=VG}
C {lab_pin.sym} 1100 1880 0 0 {name=l304 lab=VPC}
C {lab_pin.sym} 1140 1850 0 1 {name=l305 lab=MIDA}
C {lab_pin.sym} 1140 1880 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1880 0 0 {name=MCASA_21 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 1910 0 1 {name=l308 lab=VG}
C {lab_pin.sym} 1460 1880 0 0 {name=l309 lab=VPC}
C {lab_pin.sym} 1500 1850 0 1 {name=l310 lab=MIDA}
C {lab_pin.sym} 1500 1880 0 1 {name=l311 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1880 0 0 {name=MCASA_22 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 1910 0 1 {name=l313 lab=VG}
C {lab_pin.sym} 1820 1880 0 0 {name=l314 lab=VPC}
C {lab_pin.sym} 1860 1850 0 1 {name=l315 lab=MIDA}
C {lab_pin.sym} 1860 1880 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2080 0 0 {name=MSRCB_1 w=4u l=1u ng=1}
C {lab_pin.sym} 60 2110 0 1 {name=l318 lab=MIDB}
C {lab_pin.sym} 20 2080 0 0 {name=l319 lab=IREF}
C {lab_pin.sym} 60 2050 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 60 2080 0 1 {name=l321 lab=VDD}
T {50 uA, adds about 2.1 mA in M1 for L2} 80 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=MSRCB_2 w=4u l=1u ng=1}
C {lab_pin.sym} 420 2110 0 1 {name=l324 lab=MIDB}
C {lab_pin.sym} 380 2080 0 0 {name=l325 lab=IREF}
C {lab_pin.sym} 420 2050 0 1 {name=l326 lab=VDD}
C {lab_pin.sym} 420 2080 0 1 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2080 0 0 {name=MSRCB_3 w=4u l=1u ng=1}
C {lab_pin.sym} 780 2110 0 1 {name=l329 lab=MIDB}
C {lab_pin.sym} 740 2080 0 0 {name=l330 lab=IREF}
C {lab_pin.sym} 780 2050 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 780 2080 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2080 0 0 {name=MSRCB_4 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 2110 0 1 {name=l334 lab=MIDB}
C {lab_pin.sym} 1100 2080 0 0 {name=l335 lab=IREF}
C {lab_pin.sym} 1140 2050 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 1140 2080 0 1 {name=l337 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2080 0 0 {name=MSRCB_5 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 2110 0 1 {name=l339 lab=MIDB}
C {lab_pin.sym} 1460 2080 0 0 {name=l340 lab=IREF}
C {lab_pin.sym} 1500 2050 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 1500 2080 0 1 {name=l342 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2080 0 0 {name=MSRCB_6 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 2110 0 1 {name=l344 lab=MIDB}
C {lab_pin.sym} 1820 2080 0 0 {name=l345 lab=IREF}
C {lab_pin.sym} 1860 2050 0 1 {name=l346 lab=VDD}
C {lab_pin.sym} 1860 2080 0 1 {name=l347 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2280 0 0 {name=MSRCB_7 w=4u l=1u ng=1}
C {lab_pin.sym} 60 2310 0 1 {name=l349 lab=MIDB}
C {lab_pin.sym} 20 2280 0 0 {name=l350 lab=IREF}
C {lab_pin.sym} 60 2250 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 60 2280 0 1 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2280 0 0 {name=MSRCB_8 w=4u l=1u ng=1}
C {lab_pin.sym} 420 2310 0 1 {name=l354 lab=MIDB}
C {lab_pin.sym} 380 2280 0 0 {name=l355 lab=IREF}
C {lab_pin.sym} 420 2250 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 420 2280 0 1 {name=l357 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2280 0 0 {name=MSRCB_9 w=4u l=1u ng=1}
C {lab_pin.sym} 780 2310 0 1 {name=l359 lab=MIDB}
C {lab_pin.sym} 740 2280 0 0 {name=l360 lab=IREF}
C {lab_pin.sym} 780 2250 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 780 2280 0 1 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2280 0 0 {name=MSRCB_10 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 2310 0 1 {name=l364 lab=MIDB}
C {lab_pin.sym} 1100 2280 0 0 {name=l365 lab=IREF}
C {lab_pin.sym} 1140 2250 0 1 {name=l366 lab=VDD}
C {lab_pin.sym} 1140 2280 0 1 {name=l367 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2280 0 0 {name=MSRCB_11 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 2310 0 1 {name=l369 lab=MIDB}
C {lab_pin.sym} 1460 2280 0 0 {name=l370 lab=IREF}
C {lab_pin.sym} 1500 2250 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 1500 2280 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2280 0 0 {name=MSRCB_12 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 2310 0 1 {name=l374 lab=MIDB}
C {lab_pin.sym} 1820 2280 0 0 {name=l375 lab=IREF}
C {lab_pin.sym} 1860 2250 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 1860 2280 0 1 {name=l377 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2480 0 0 {name=MSRCB_13 w=4u l=1u ng=1}
C {lab_pin.sym} 60 2510 0 1 {name=l379 lab=MIDB}
C {lab_pin.sym} 20 2480 0 0 {name=l380 lab=IREF}
C {lab_pin.sym} 60 2450 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 60 2480 0 1 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2480 0 0 {name=MSRCB_14 w=4u l=1u ng=1}
C {lab_pin.sym} 420 2510 0 1 {name=l384 lab=MIDB}
C {lab_pin.sym} 380 2480 0 0 {name=l385 lab=IREF}
C {lab_pin.sym} 420 2450 0 1 {name=l386 lab=VDD}
C {lab_pin.sym} 420 2480 0 1 {name=l387 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2480 0 0 {name=MSRCB_15 w=4u l=1u ng=1}
C {lab_pin.sym} 780 2510 0 1 {name=l389 lab=MIDB}
C {lab_pin.sym} 740 2480 0 0 {name=l390 lab=IREF}
C {lab_pin.sym} 780 2450 0 1 {name=l391 lab=VDD}
C {lab_pin.sym} 780 2480 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2480 0 0 {name=MSRCB_16 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 2510 0 1 {name=l394 lab=MIDB}
C {lab_pin.sym} 1100 2480 0 0 {name=l395 lab=IREF}
C {lab_pin.sym} 1140 2450 0 1 {name=l396 lab=VDD}
C {lab_pin.sym} 1140 2480 0 1 {name=l397 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2480 0 0 {name=MSRCB_17 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 2510 0 1 {name=l399 lab=MIDB}
C {lab_pin.sym} 1460 2480 0 0 {name=l400 lab=IREF}
C {lab_pin.sym} 1500 2450 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 1500 2480 0 1 {name=l402 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2480 0 0 {name=MSRCB_18 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 2510 0 1 {name=l404 lab=MIDB}
C {lab_pin.sym} 1820 2480 0 0 {name=l405 lab=IREF}
C {lab_pin.sym} 1860 2450 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 1860 2480 0 1 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2680 0 0 {name=MSRCB_19 w=4u l=1u ng=1}
C {lab_pin.sym} 60 2710 0 1 {name=l409 lab=MIDB}
C {lab_pin.sym} 20 2680 0 0 {name=l410 lab=IREF}
C {lab_pin.sym} 60 2650 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 60 2680 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2680 0 0 {name=MSRCB_20 w=4u l=1u ng=1}
C {lab_pin.sym} 420 2710 0 1 {name=l414 lab=MIDB}
C {lab_pin.sym} 380 2680 0 0 {name=l415 lab=IREF}
C {lab_pin.sym} 420 2650 0 1 {name=l416 lab=VDD}
C {lab_pin.sym} 420 2680 0 1 {name=l417 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2680 0 0 {name=MCASB_1 w=8u l=1u ng=2}
C {lab_pin.sym} 780 2710 0 1 {name=l419 lab=VG}
C {lab_pin.sym} 740 2680 0 0 {name=l420 lab=VPCB}
C {lab_pin.sym} 780 2650 0 1 {name=l421 lab=MIDB}
C {lab_pin.sym} 780 2680 0 1 {name=l422 lab=VDD}
T {gate at VDD in L1 turns the branch off} 800 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2680 0 0 {name=MCASB_2 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 2710 0 1 {name=l425 lab=VG}
C {lab_pin.sym} 1100 2680 0 0 {name=l426 lab=VPCB}
C {lab_pin.sym} 1140 2650 0 1 {name=l427 lab=MIDB}
C {lab_pin.sym} 1140 2680 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2680 0 0 {name=MCASB_3 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 2710 0 1 {name=l430 lab=VG}
C {lab_pin.sym} 1460 2680 0 0 {name=l431 lab=VPCB}
C {lab_pin.sym} 1500 2650 0 1 {name=l432 lab=MIDB}
C {lab_pin.sym} 1500 2680 0 1 {name=l433 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2680 0 0 {name=MCASB_4 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 2710 0 1 {name=l435 lab=VG}
C {lab_pin.sym} 1820 2680 0 0 {name=l436 lab=VPCB}
C {lab_pin.sym} 1860 2650 0 1 {name=l437 lab=MIDB}
C {lab_pin.sym} 1860 2680 0 1 {name=l438 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2880 0 0 {name=MCASB_5 w=8u l=1u ng=2}
C {lab_pin.sym} 60 2910 0 1 {name=l440 lab=VG}
C {lab_pin.sym} 20 2880 0 0 {name=l441 lab=VPCB}
C {lab_pin.sym} 60 2850 0 1 {name=l442 lab=MIDB}
C {lab_pin.sym} 60 2880 0 1 {name=l443 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2880 0 0 {name=MCASB_6 w=8u l=1u ng=2}
C {lab_pin.sym} 420 2910 0 1 {name=l445 lab=VG}
C {lab_pin.sym} 380 2880 0 0 {name=l446 lab=VPCB}
C {lab_pin.sym} 420 2850 0 1 {name=l447 lab=MIDB}
C {lab_pin.sym} 420 2880 0 1 {name=l448 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2880 0 0 {name=MCASB_7 w=8u l=1u ng=2}
C {lab_pin.sym} 780 2910 0 1 {name=l450 lab=VG}
C {lab_pin.sym} 740 2880 0 0 {name=l451 lab=VPCB}
C {lab_pin.sym} 780 2850 0 1 {name=l452 lab=MIDB}
C {lab_pin.sym} 780 2880 0 1 {name=l453 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2880 0 0 {name=MCASB_8 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 2910 0 1 {name=l455 lab=VG}
C {lab_pin.sym} 1100 2880 0 0 {name=l456 lab=VPCB}
C {lab_pin.sym} 1140 2850 0 1 {name=l457 lab=MIDB}
C {lab_pin.sym} 1140 2880 0 1 {name=l458 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2880 0 0 {name=MCASB_9 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 2910 0 1 {name=l460 lab=VG}
C {lab_pin.sym} 1460 2880 0 0 {name=l461 lab=VPCB}
C {lab_pin.sym} 1500 2850 0 1 {name=l462 lab=MIDB}
C {lab_pin.sym} 1500 2880 0 1 {name=l463 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2880 0 0 {name=MCASB_10 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 2910 0 1 {name=l465 lab=VG}
C {lab_pin.sym} 1820 2880 0 0 {name=l466 lab=VPCB}
C {lab_pin.sym} 1860 2850 0 1 {name=l467 lab=MIDB}
C {lab_pin.sym} 1860 2880 0 1 {name=l468 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3080 0 0 {name=MCASB_11 w=8u l=1u ng=2}
C {lab_pin.sym} 60 3110 0 1 {name=l470 lab=VG}
C {lab_pin.sym} 20 3080 0 0 {name=l471 lab=VPCB}
C {lab_pin.sym} 60 3050 0 1 {name=l472 lab=MIDB}
C {lab_pin.sym} 60 3080 0 1 {name=l473 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3080 0 0 {name=MCASB_12 w=8u l=1u ng=2}
C {lab_pin.sym} 420 3110 0 1 {name=l475 lab=VG}
C {lab_pin.sym} 380 3080 0 0 {name=l476 lab=VPCB}
C {lab_pin.sym} 420 3050 0 1 {name=l477 lab=MIDB}
C {lab_pin.sym} 420 3080 0 1 {name=l478 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3080 0 0 {name=MCASB_13 w=8u l=1u ng=2}
C {lab_pin.sym} 780 3110 0 1 {name=l480 lab=VG}
C {lab_pin.sym} 740 3080 0 0 {name=l481 lab=VPCB}
C {lab_pin.sym} 780 3050 0 1 {name=l482 lab=MIDB}
C {lab_pin.sym} 780 3080 0 1 {name=l483 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3080 0 0 {name=MCASB_14 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 3110 0 1 {name=l485 lab=VG}
C {lab_pin.sym} 1100 3080 0 0 {name=l486 lab=VPCB}
C {lab_pin.sym} 1140 3050 0 1 {name=l487 lab=MIDB}
C {lab_pin.sym} 1140 3080 0 1 {name=l488 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3080 0 0 {name=MCASB_15 w=8u l=1u ng=2}
C {lab_pin.sym} 1500 3110 0 1 {name=l490 lab=VG}
C {lab_pin.sym} 1460 3080 0 0 {name=l491 lab=VPCB}
C {lab_pin.sym} 1500 3050 0 1 {name=l492 lab=MIDB}
C {lab_pin.sym} 1500 3080 0 1 {name=l493 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 3080 0 0 {name=MCASB_16 w=8u l=1u ng=2}
C {lab_pin.sym} 1860 3110 0 1 {name=l495 lab=VG}
C {lab_pin.sym} 1820 3080 0 0 {name=l496 lab=VPCB}
C {lab_pin.sym} 1860 3050 0 1 {name=l497 lab=MIDB}
C {lab_pin.sym} 1860 3080 0 1 {name=l498 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3280 0 0 {name=MCASB_17 w=8u l=1u ng=2}
C {lab_pin.sym} 60 3310 0 1 {name=l500 lab=VG}
C {lab_pin.sym} 20 3280 0 0 {name=l501 lab=VPCB}
C {lab_pin.sym} 60 3250 0 1 {name=l502 lab=MIDB}
C {lab_pin.sym} 60 3280 0 1 {name=l503 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3280 0 0 {name=MCASB_18 w=8u l=1u ng=2}
C {lab_pin.sym} 420 3310 0 1 {name=l505 lab=VG}
C {lab_pin.sym} 380 3280 0 0 {name=l506 lab=VPCB}
C {lab_pin.sym} 420 3250 0 1 {name=l507 lab=MIDB}
C {lab_pin.sym} 420 3280 0 1 {name=l508 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3280 0 0 {name=MCASB_19 w=8u l=1u ng=2}
C {lab_pin.sym} 780 3310 0 1 {name=l510 lab=VG}
C {lab_pin.sym} 740 3280 0 0 {name=l511 lab=VPCB}
C {lab_pin.sym} 780 3250 0 1 {name=l512 lab=MIDB}
C {lab_pin.sym} 780 3280 0 1 {name=l513 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3280 0 0 {name=MCASB_20 w=8u l=1u ng=2}
C {lab_pin.sym} 1140 3310 0 1 {name=l515 lab=VG}
C {lab_pin.sym} 1100 3280 0 0 {name=l516 lab=VPCB}
C {lab_pin.sym} 1140 3250 0 1 {name=l517 lab=MIDB}
C {lab_pin.sym} 1140 3280 0 1 {name=l518 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3280 0 0 {name=MINVP w=1u l=0.13u ng=1}
C {lab_pin.sym} 1500 3310 0 1 {name=l520 lab=BANDN}
C {lab_pin.sym} 1460 3280 0 0 {name=l521 lab=BAND}
C {lab_pin.sym} 1500 3250 0 1 {name=l522 lab=VDD}
C {lab_pin.sym} 1500 3280 0 1 {name=l523 lab=VDD}
T {static inverter, near minimum size} 1520 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3280 0 0 {name=MINVN w=0.5u l=0.13u ng=1}
C {lab_pin.sym} 1860 3250 0 1 {name=l526 lab=BANDN}
C {lab_pin.sym} 1820 3280 0 0 {name=l527 lab=BAND}
C {lab_pin.sym} 1860 3310 0 1 {name=l528 lab=VSS}
C {lab_pin.sym} 1860 3280 0 1 {name=l529 lab=VSS}
T {static inverter, near minimum size} 1880 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3480 0 0 {name=MPASSN w=1u l=0.5u ng=1}
C {lab_pin.sym} 60 3450 0 1 {name=l532 lab=VPC}
C {lab_pin.sym} 20 3480 0 0 {name=l533 lab=BANDN}
C {lab_pin.sym} 60 3510 0 1 {name=l534 lab=VPCB}
C {lab_pin.sym} 60 3480 0 1 {name=l535 lab=VSS}
T {long to cut leakage into VPC in L1} 80 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3480 0 0 {name=MPASSP w=1u l=0.5u ng=1}
C {lab_pin.sym} 420 3510 0 1 {name=l538 lab=VPC}
C {lab_pin.sym} 380 3480 0 0 {name=l539 lab=BAND}
C {lab_pin.sym} 420 3450 0 1 {name=l540 lab=VPCB}
C {lab_pin.sym} 420 3480 0 1 {name=l541 lab=VDD}
T {passes VPC where MPASSN is weak at 1.08 V} 440 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3480 0 0 {name=MOFF w=1u l=0.5u ng=1}
C {lab_pin.sym} 780 3510 0 1 {name=l544 lab=VPCB}
C {lab_pin.sym} 740 3480 0 0 {name=l545 lab=BANDN}
C {lab_pin.sym} 780 3450 0 1 {name=l546 lab=VDD}
C {lab_pin.sym} 780 3480 0 1 {name=l547 lab=VDD}
T {only charges a gate node} 800 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3480 0 0 {name=MSRCN_1 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 3510 0 1 {name=l550 lab=NBIAS}
C {lab_pin.sym} 1100 3480 0 0 {name=l551 lab=IREF}
C {lab_pin.sym} 1140 3450 0 1 {name=l552 lab=VDD}
C {lab_pin.sym} 1140 3480 0 1 {name=l553 lab=VDD}
T {5 uA, not cascoded so VPC cannot latch off} 1160 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3480 0 0 {name=MSRCN_2 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 3510 0 1 {name=l556 lab=NBIAS}
C {lab_pin.sym} 1460 3480 0 0 {name=l557 lab=IREF}
C {lab_pin.sym} 1500 3450 0 1 {name=l558 lab=VDD}
C {lab_pin.sym} 1500 3480 0 1 {name=l559 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3480 0 0 {name=MDION w=4u l=1u ng=1}
C {lab_pin.sym} 1860 3450 0 1 {name=l561 lab=NBIAS}
C {lab_pin.sym} 1820 3480 0 0 {name=l562 lab=NBIAS}
C {lab_pin.sym} 1860 3510 0 1 {name=l563 lab=VSS}
C {lab_pin.sym} 1860 3480 0 1 {name=l564 lab=VSS}
T {wide for a low Vdsat in MSINK} 1880 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3680 0 0 {name=MSINK w=4u l=1u ng=1}
C {lab_pin.sym} 60 3650 0 1 {name=l567 lab=VPC}
C {lab_pin.sym} 20 3680 0 0 {name=l568 lab=NBIAS}
C {lab_pin.sym} 60 3710 0 1 {name=l569 lab=VSS}
C {lab_pin.sym} 60 3680 0 1 {name=l570 lab=VSS}
T {5 uA, saturated down to VPC = 0.34 V} 80 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3680 0 0 {name=MDIOP w=2u l=2u ng=1}
C {lab_pin.sym} 420 3710 0 1 {name=l573 lab=VPC}
C {lab_pin.sym} 380 3680 0 0 {name=l574 lab=VPC}
C {lab_pin.sym} 420 3650 0 1 {name=l575 lab=VDD}
C {lab_pin.sym} 420 3680 0 1 {name=l576 lab=VDD}
T {about 0.2 V across the sources, split margin with the cascodes} 440 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3680 0 0 {name=MSRCV_1 w=4u l=1u ng=1}
C {lab_pin.sym} 780 3710 0 1 {name=l579 lab=VCAS}
C {lab_pin.sym} 740 3680 0 0 {name=l580 lab=IREF}
C {lab_pin.sym} 780 3650 0 1 {name=l581 lab=VDD}
C {lab_pin.sym} 780 3680 0 1 {name=l582 lab=VDD}
T {10 uA, runs at the triode edge at ss cold} 800 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3680 0 0 {name=MSRCV_2 w=4u l=1u ng=1}
C {lab_pin.sym} 1140 3710 0 1 {name=l585 lab=VCAS}
C {lab_pin.sym} 1100 3680 0 0 {name=l586 lab=IREF}
C {lab_pin.sym} 1140 3650 0 1 {name=l587 lab=VDD}
C {lab_pin.sym} 1140 3680 0 1 {name=l588 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3680 0 0 {name=MSRCV_3 w=4u l=1u ng=1}
C {lab_pin.sym} 1500 3710 0 1 {name=l590 lab=VCAS}
C {lab_pin.sym} 1460 3680 0 0 {name=l591 lab=IREF}
C {lab_pin.sym} 1500 3650 0 1 {name=l592 lab=VDD}
C {lab_pin.sym} 1500 3680 0 1 {name=l593 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 3680 0 0 {name=MSRCV_4 w=4u l=1u ng=1}
C {lab_pin.sym} 1860 3710 0 1 {name=l595 lab=VCAS}
C {lab_pin.sym} 1820 3680 0 0 {name=l596 lab=IREF}
C {lab_pin.sym} 1860 3650 0 1 {name=l597 lab=VDD}
C {lab_pin.sym} 1860 3680 0 1 {name=l598 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3880 0 0 {name=MDIOV1 w=3.5u l=2u ng=1}
C {lab_pin.sym} 60 3850 0 1 {name=l600 lab=VCAS}
C {lab_pin.sym} 20 3880 0 0 {name=l601 lab=VCAS}
C {lab_pin.sym} 60 3910 0 1 {name=l602 lab=VCASMID}
C {lab_pin.sym} 60 3880 0 1 {name=l603 lab=VSS}
T {two long diodes near threshold follow Vgs(M2) over temperature} 80 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3880 0 0 {name=MDIOV2 w=3.5u l=2u ng=1}
C {lab_pin.sym} 420 3850 0 1 {name=l606 lab=VCASMID}
C {lab_pin.sym} 380 3880 0 0 {name=l607 lab=VCASMID}
C {lab_pin.sym} 420 3910 0 1 {name=l608 lab=VSS}
C {lab_pin.sym} 420 3880 0 1 {name=l609 lab=VSS}
T {sets M1 VDS about 0.12 V above Vdsat at ss cold} 440 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3880 0 0 {name=MREP1 w=7.5u l=0.13u ng=3}
C {lab_pin.sym} 780 3850 0 1 {name=l612 lab=REPMID}
C {lab_pin.sym} 740 3880 0 0 {name=l613 lab=VG}
C {lab_pin.sym} 780 3910 0 1 {name=l614 lab=VSS}
C {lab_pin.sym} 780 3880 0 1 {name=l615 lab=VSS}
T {M1 / 40, same L and finger width} 800 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3880 0 0 {name=MREP2 w=7.5u l=0.13u ng=3}
C {lab_pin.sym} 1140 3850 0 1 {name=l618 lab=VG}
C {lab_pin.sym} 1100 3880 0 0 {name=l619 lab=VCAS}
C {lab_pin.sym} 1140 3910 0 1 {name=l620 lab=REPMID}
C {lab_pin.sym} 1140 3880 0 1 {name=l621 lab=VSS}
T {M2 / 40, same L and finger width} 1160 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 3880 0 0 {name=CVG w=40u l=40u}
C {lab_pin.sym} 1480 3850 0 0 {name=l624 lab=VG}
C {lab_pin.sym} 1480 3910 0 0 {name=l625 lab=VSS}
T {2.4 pF, shunts the RF that leaks back through the gate resistor} 1520 3920 0 0 0.2 0.2 {}
