* klaro-lna drawn core: input stage, tank bank and bias mirror, placed and routed as one cell

.subckt lna_core RFIN SRC OUT IREF BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS
Xinput RFIN VG VCAS BAND L5 EN SRC OUT VDD VSS lna_input
Xtank BAND L5 EN TRIM0 TRIM1 TRIM2 OUT VDD VSS lna_tank
Xmirror BAND L5 EN IREF VG VCAS VDD VSS bias_mirror
.ends lna_core
