* klaro-lna drawn core: input stage, tank bank and bias mirror, placed and routed as one cell

.subckt lna_core RFIN SRC OUT IREF BAND VDD VSS
Xinput RFIN VG VCAS BAND SRC OUT VDD VSS lna_input
Xtank BAND OUT VDD VSS lna_tank
Xmirror BAND IREF VG VCAS VDD VSS bias_mirror
.ends lna_core
