write trip of cell8t from a slow word-line ramp
xone wwl rwl 0 vdd rbl vvss qone qbone vdd 0 cell8t
xzero wwl rwl vdd 0 rbl vvss qzero qbzero vdd 0 cell8t
vdd vdd 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vvvss vvss 0 {vdd}

* WWL held low for 20 ns, then ramped to VDD in 2 us, slow against the latch time constants
vwwl wwl 0 pwl(0 0 20n 0 2.02u {vdd})
.ic v(qone)={vdd} v(qbone)=0 v(qzero)=0 v(qbzero)={vdd}

.control
tran 1n 2.02u 0 2n
meas tran start_one find v(qone) at=19n
meas tran start_zero find v(qzero) at=19n
meas tran ramp_q1 find v(wwl) when v(qone)=v(qbone) fall=1
meas tran ramp_q0 find v(wwl) when v(qzero)=v(qbzero) rise=1
let ramp_q1_mv = 1000 * ramp_q1
let ramp_q0_mv = 1000 * ramp_q0
echo "ramp_q1_mv = $&ramp_q1_mv"
echo "ramp_q0_mv = $&ramp_q0_mv"
.endc
.end
