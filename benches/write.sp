write word-line trip of cell8t in both directions
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vvvss vvss 0 {vdd}

* WRITE SETUP
* qstart is the value stored before the write, and the bit lines carry its complement. In HSPICE
* mode ngspice solves every point of a dc sweep afresh from the nodeset, so each point finds the
* stored state for as long as that state exists, and the trip is the word-line voltage where it ends.
.param qstart=1
vwwl wwl 0 0
vwbl wbl 0 {vdd * (1 - qstart)}
vwblb wblb 0 {vdd * qstart}
.nodeset v(q)={vdd * qstart} v(qb)={vdd * (1 - qstart)}

.control
op
let supply = v(vdd)
set supply = "$&supply"
let rest = -i(vdd)
set rest_current = "$&rest"

* Q WRITTEN FROM 1 TO 0
dc vwwl 0 $supply 0.5m
meas dc start_q1 find v(q) at=0
if start_q1 < 0.9 * $supply
  echo "write: Q is not 1 before the write of 0"
  quit 1
end
meas dc trip_q1 find v(wwl) when v(q)=v(qb)
let trip = 1000 * trip_q1
set trip_q1_mv = "$&trip"

* Q WRITTEN FROM 0 TO 1
* reset reads the new nodeset in again. A mismatch sample keeps its draw across it, which
* tests/test_reset_mismatch.py checks, so both trips belong to the same cell.
alterparam qstart=0
reset
dc vwwl 0 $supply 0.5m
meas dc start_q0 find v(q) at=0
if start_q0 > 0.1 * $supply
  echo "write: Q is not 0 before the write of 1"
  quit 1
end
meas dc trip_q0 find v(wwl) when v(q)=v(qb)
let trip = 1000 * trip_q0
set trip_q0_mv = "$&trip"

* SAME CELL
* The resting supply current depends on every threshold in the cell. It is taken again after a
* last reset, and a change means that the two writes did not see the same mismatch sample. The
* bound allows for the six digits that the current keeps as a string across reset.
alterparam qstart=1
reset
op
let rest = -i(vdd)
let change = abs(rest / $rest_current - 1)
if change > 1e-4
  echo "write: the cell changed across reset, resting current $rest_current A before and $&rest A after"
  quit 1
end

* FIGURES
let trip_q1_mv = $trip_q1_mv
let trip_q0_mv = $trip_q0_mv
let trip_mv = trip_q1_mv
if trip_q0_mv > trip_q1_mv
  let trip_mv = trip_q0_mv
end
let margin_mv = 1000 * $supply - trip_mv
echo "trip_q1_mv = $&trip_q1_mv"
echo "trip_q0_mv = $&trip_q0_mv"
echo "trip_mv = $&trip_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
