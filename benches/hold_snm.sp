hold SNM of sram_bitcell at the retention rail

* CELL IN POWER-DOWN HOLD
vvdda vdda 0 {vret}
vwbl wbl vdda 0
vwblb wblb vdda 0
vvgnd vgnd vdda 0
vrbl rbl vdda 0
vwwl wwl 0 0
vrwl rwl 0 0
xdut wbl wblb wwl rwl rbl vgnd vdda 0 sram_bitcell

* STORAGE NODE DRIVERS
* Each storage node is reached through its own source and resistor, so one instance and one mismatch
* draw serve both sweeps. The released driver is left behind 1e15 ohm, which leaks under 1 fA.
vforceq forceq 0 0
rforceq forceq xdut.q 1
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let retention = v(vdda)
set retention = "$&retention"

dc vforceq 0 $retention 1m
wrdata hold_snm.txt v(xdut.q) v(xdut.qb)

set appendwrite
alter rforceq 1e15
alter rforceqb 1
dc vforceqb 0 $retention 1m
wrdata hold_snm.txt v(xdut.q) v(xdut.qb)
.endc
