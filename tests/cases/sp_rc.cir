* RC tee two-port for the Touchstone reader
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 20
C1 mid 0 2p
R2 mid out 30
.sp lin 101 1e8 1e10
.control
run
let Rbase = 50
wrs2p sp_rc.touchstone
unlet Rbase
.endc
.end
