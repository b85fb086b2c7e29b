* klaro-lna behavioural view: the Verilog-A model behind the IP's own pins
* Its .model klaro_lna_fit, with one parameter set for each band, comes from the fit of the block runs.
* The model covers the running IP at the default trim code, so EN and TRIM0 to TRIM2 end here unconnected.
.subckt klaro_lna RFIN SRC OUT BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS
NMODEL RFIN SRC OUT BAND L5 VDD VSS klaro_lna_fit
.ends klaro_lna
