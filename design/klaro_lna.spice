* klaro-lna: the whole IP, drawn as one cell

.subckt klaro_lna RFIN SRC OUT BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS

* PADS
Xrfin RFIN VDD VSS rfin_pad
Xsrc SRC VDD VSS src_pad

* BLOCKS
Xcore RFIN SRC OUT IREF BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS lna_core
Xref EN IREF VDD VSS bias_ref
.ends klaro_lna
