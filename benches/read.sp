read static noise margin of cell8t, butterfly from one instance with the read port on
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}

* READ BIAS
vwwl wwl 0 0
vrwl rwl 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vvvss vvss 0 0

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
let rbl_ua = -1e6 * i(vrbl)[0]
echo "rbl_ua = $&rbl_ua"

* QB FORCED, Q READ
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $supply 1m
wrdata forced_qb.txt v(q) v(qb)
.endc
.end
