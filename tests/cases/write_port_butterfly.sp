butterfly of cell8t with the write port half-selected, for the N-curve test
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}

* HALF-SELECTED WRITE PORT
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vvvss vvss 0 {vdd}

* LOOP CUT
* Each storage node is driven through its own resistor, 1 ohm to force it and 1 Tohm to leave it
* free. Only the resistors are altered between the two halves, so the circuit is never re-expanded
* and a mismatch sample stays the same cell.
vforceq forceq 0 0
rforceq forceq q 1e12
vforceqb forceqb 0 0
rforceqb forceqb qb 1e12

.control
op
let supply = v(vdd)
set supply = "$&supply"
set wr_singlescale
set wr_vecnames

* Q FORCED, QB READ
alter rforceq = 1
dc vforceq 0 $supply 1m
wrdata forced_q.txt v(q) v(qb)

* QB FORCED, Q READ
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $supply 1m
wrdata forced_qb.txt v(q) v(qb)
.endc
.end
