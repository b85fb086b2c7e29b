* klaro-lna: the whole IP, drawn as one cell

.subckt klaro_lna RFIN SRC OUT BAND VDD VSS

* PADS
Xrfin RFIN VDD VSS rfin_pad
Xsrc SRC VDD VSS src_pad

* BLOCKS
Xcore RFIN SRC OUT IREF BAND VDD VSS lna_core
Xref IREF VDD VSS bias_ref
.ends klaro_lna
