* klaro-lna: drawn core and bias reference, joined by hand

* Ports: RFIN (gate side, after the off-chip Lg), SRC (M1 source, to the bond wire Ls),
* OUT (cascode drain and tank node), BAND (0 selects L2, 1 selects L1), VDD, VSS.
.subckt klaro_lna RFIN SRC OUT BAND VDD VSS
+ pad_rfin=40f pad_src=40f pad_out=60f wire_iref=15f

* BLOCKS
Xcore RFIN SRC OUT IREF BAND VDD VSS lna_core
Xref IREF VDD VSS bias_ref

* ESTIMATED WIRE LOADS
* Routes outside the drawn core: RFIN, SRC and OUT to their pads, and IREF from bias_ref.
Cw_rfin RFIN VSS {pad_rfin}
Cw_src SRC VSS {pad_src}
Cw_out OUT VSS {pad_out}
Cw_iref IREF VSS {wire_iref}
.ends klaro_lna
