* klaro-lna drawn core: input stage, tank bank and bias mirror, placed and routed as one cell

* Ports: RFIN (gate side, after the off-chip Lg), SRC (M1 source, to the bond wire Ls),
* OUT (cascode drain and tank node), IREF (sunk by bias_ref), BAND (0 selects L2, 1 selects L1), VDD, VSS.
.subckt lna_core RFIN SRC OUT IREF BAND VDD VSS
Xinput RFIN VG VCAS BAND SRC OUT VDD VSS lna_input
Xtank BAND OUT VDD VSS lna_tank
Xmirror BAND IREF VG VCAS VDD VSS bias_mirror
.ends lna_core
