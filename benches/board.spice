* Bench side of klaro-lna: board parts, tank inductor and the next mixer's transconductor

* BOARD
* Cm and Lg in series from the 50 ohm source to RFIN, Ls from SRC to LSGND. Each inductor's loss is a
* series resistor for its Q at the band centre in use, fixed over any sweep. noisy=0 silences the losses
* where a fixture reads the IP's own noise.
* The last lbond of Lg is the RFIN bond wire, coupled to the Ls bond wire by k. Both wires are written from the
* board to the chip, so a positive k is two wires laid side by side (about 0.45 for 1 mm wires 100 um apart).
* Pads on perpendicular edges keep k near 0, its default.
.subckt board IN RFIN SRC LSGND f0=1.2276e9 cm=47p lg=13.23n lbond=0.9n ls=1.12n q=30 k=0 noisy=1
CM IN NG {cm}
LG NG NGR {lg - lbond}
RLG NGR NB {6.283185307*f0*lg/q} noisy={noisy}
LB NB RFIN {lbond}
RLS LSGND NSR {6.283185307*f0*ls/q} noisy={noisy}
LS NSR SRC {ls}
KB LB LS {k}
.ends board

.subckt bond_wire SRC LSGND f0=1.2276e9 ls=1.12n q=30 noisy=1
LS SRC NSR {ls}
RLS NSR LSGND {6.283185307*f0*ls/q} noisy={noisy}
.ends bond_wire

* TANK INDUCTOR
.subckt tank_inductor VDD OUT f0=1.2276e9 lt=4.6n q=8
LT VDD NT {lt}
RLT NT OUT {6.283185307*f0*lt/q}
.ends tank_inductor

* MIXER TRANSCONDUCTOR
* Coupling MIM, rppd gate bias and the Gm NMOS, on a supply of its own so that the IP's current is read alone.
.subckt mixer_gm IN
VDDM VDDM 0 1.2
VBIAS VBIAS 0 0.55
XCC IN GATE cap_cmim w=26u l=26u
XRB GATE VBIAS 0 rppd w=0.5u l=38u b=0
XMGM DRAIN GATE 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XRD VDDM DRAIN 0 rppd w=2u l=4u b=0
.ends mixer_gm
