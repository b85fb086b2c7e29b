* klaro-lna spread record: stand-in top, a bench-side record tool and not the IP
* Today's klaro_lna with bias_ref replaced by an ideal sink of {iref} from IREF, and the RF pads at their budget.

.subckt klaro_lna RFIN SRC OUT BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS
+ pad_rfin=100f pad_src=100f pad_out=60f wire_iref=15f

* BLOCKS
Xcore RFIN SRC OUT IREF BAND L5 EN TRIM0 TRIM1 TRIM2 VDD VSS lna_core
* Ideal, in place of bias_ref. The record sets iref to a corner's IREF scaled to a spread extreme.
IREF IREF VSS dc {iref}

* LOADS
* RFIN and SRC at the 100 fF shunt budget in place of the drawn pads.
Cw_rfin RFIN VSS {pad_rfin}
Cw_src SRC VSS {pad_src}
Cw_out OUT VSS {pad_out}
Cw_iref IREF VSS {wire_iref}
.ends klaro_lna
