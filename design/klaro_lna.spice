* klaro-lna core: input stage, tank bank and bias, joined by hand

* Ports: RFIN (gate side, after the off-chip Lg), SRC (M1 source, to the bond wire Ls),
* OUT (cascode drain and tank node), BAND (0 selects L2, 1 selects L1), VDD, VSS.
.subckt klaro_lna RFIN SRC OUT BAND VDD VSS
+ wire_input=40f wire_tank=60f wire_mirror=15f

* BLOCKS
Xinput RFIN VG VCAS BAND SRC OUT VDD VSS lna_input
Xtank BAND OUT VDD VSS lna_tank
Xmirror BAND IREF VG VCAS VDD VSS bias_mirror
Xref IREF VDD VSS bias_ref

* ESTIMATED WIRE LOADS
* One parameter per block, set to zero once the block is drawn and its extraction is simulated.
Cw_rfin RFIN VSS {wire_input}
Cw_src SRC VSS {wire_input}
Cw_out OUT VSS {wire_tank}
Cw_vg VG VSS {wire_mirror}
Cw_vcas VCAS VSS {wire_mirror}
Cw_iref IREF VSS {wire_mirror}
.ends klaro_lna
