* klaro-lna spread record: the textbook beta multiplier at equal L, a stand-in that lives in this record only
* Today's bias_ref with MN2 at MN1's L, so that K = 4 comes from width alone, and R1 resized to keep IREF at tt.

.subckt bias_ref IREF VDD VSS

* START-UP
XMS1 VP SU VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMS3 SU VSS VDD VDD sg13_lv_pmos w=0.15u l=80u ng=1 m=1
XMS2 SU VN VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=1

* CORE LOOP
XMP1 VN VP VDD VDD sg13_lv_pmos w=20u l=2u ng=4 m=1
XMP2 VP VP VDD VDD sg13_lv_pmos w=20u l=2u ng=4 m=1
XMN1 VN VN VSS VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
XMN2_1 VP VN VR VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
XMN2_2 VP VN VR VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
XMN2_3 VP VN VR VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
XMN2_4 VP VN VR VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
* rppd alone: its global sigma is 3.3% against 4.7% for rsil, and l 26.5u puts IREF at tt within 0.5% of today's.
XR1 VR VSS VSS rppd w=2u l=26.5u m=1 b=0
XRB VDD VP VSS rppd w=0.5u l=96u m=1 b=9
XC1 VP VDD cap_cmim w=30u l=30u m=1

* OUTPUT SINK
XMN3 IREF VN VSS VSS sg13_lv_nmos w=50u l=4u ng=4 m=1
.ends bias_ref
