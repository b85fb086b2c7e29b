* klaro-lna pin drive: every control pin follows the supply through 1 kohm
* The drive resistors are noiseless, because their noise belongs to the driver and not to the IP.
* A deck sets band and l5 with its own .param line. EN is high and the trim code 100 unless a deck alters them.
* EN rises at t_wake with a 1 ns edge, so a transient started with en=0 powers up there.
.param en=1 t_wake=10u trim0=0 trim1=0 trim2=1

* BAND low for L2 and high for L1, L5 high for L5 whatever BAND is
EBAND bandsrc 0 vdd 0 {band}
RBAND bandsrc band 1k noisy=0
EL5 l5src 0 vdd 0 {l5}
RL5 l5src l5 1k noisy=0

* ENABLE
* The step is a control voltage times the supply, so EN follows the supply's own ramp in startup.
VENSTEP enstep 0 pwl(0 {en} {t_wake} {en} {t_wake + 1n} 1)
BEN ensrc 0 v = v(vdd) * v(enstep)
REN ensrc en 1k noisy=0

* TRIM CODE
ETRIM0 trim0src 0 vdd 0 {trim0}
RTRIM0 trim0src trim0 1k noisy=0
ETRIM1 trim1src 0 vdd 0 {trim1}
RTRIM1 trim1src trim1 1k noisy=0
ETRIM2 trim2src 0 vdd 0 {trim2}
RTRIM2 trim2src trim2 1k noisy=0
