cell8t held at a lowered supply and brought back, one cell for each stored value
xzero wwl rwl vdd vdd vdd vdd qzero qbzero vdd 0 cell8t
xone wwl rwl vdd vdd vdd vdd qone qbone vdd 0 cell8t
vwwl wwl 0 0
vrwl rwl 0 0
.param low=0.5
.option gmin=1e-15
.ic v(qzero)=0 v(qbzero)={vdd} v(qone)={vdd} v(qbone)=0

* SUPPLY
* Down in 10 us, held for 60 ms and back in 1 ms. Near 0.1 V the devices carry picoamperes and the
* storage nodes move slowly, so the hold is long. On the schematic at tt a restore in 10 us flipped
* cells held at 0.10 V and 0.11 V, which a 1 ms ramp keeps.
vdd vdd 0 pwl(0 {vdd} 10u {vdd} 20u {low} 60.02m {low} 61.02m {vdd} 61.04m {vdd})

.control
tran 1u 61.04m uic
meas tran q0_low find v(qzero) at=60.01m
meas tran qb0_low find v(qbzero) at=60.01m
meas tran q1_low find v(qone) at=60.01m
meas tran qb1_low find v(qbone) at=60.01m
meas tran q0_end find v(qzero) at=61.04m
meas tran q1_end find v(qone) at=61.04m
.endc
.end
