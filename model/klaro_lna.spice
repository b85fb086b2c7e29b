* klaro-lna behavioural view: the Verilog-A model behind the IP's own pins
* Its .model klaro_lna_fit, with one parameter set for each band, comes from the fit of the block runs.
.subckt klaro_lna RFIN SRC OUT BAND L5 VDD VSS
NMODEL RFIN SRC OUT BAND L5 VDD VSS klaro_lna_fit
.ends klaro_lna
