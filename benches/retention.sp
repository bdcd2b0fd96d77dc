retention voltage of cell8t, the hold butterfly at a falling supply
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}

* STANDBY BIAS
* The word lines stay at 0 and every line that stands at VDD in standby follows the supply.
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl vdd 0
vwblb wblb vdd 0
vrbl rbl vdd 0
vvvss vvss vdd 0

* GMIN
* Near the retention voltage the devices carry femtoamperes at -40 C. ngspice's default gmin of
* 1 pS then puts a plateau into each inverter curve, and it raised the nominal figure at ss and
* -40 C from 310 to 450 mV. With gmin from 1e-15 to 1e-17 S the figure at sf and -40 C stayed
* at 380 mV, and from 1e-15 to 1e-21 S the one at tt stayed at 100 mV.
.option gmin=1e-15

* LOOP CUT
* As in hold.sp: each storage node is driven through its own resistor, 1 ohm to force it and
* 1 Tohm to leave it free, so a mismatch sample stays the same cell through every step.
vforceq forceq 0 0
rforceq forceq q 1e12
vforceqb forceqb 0 0
rforceqb forceqb qb 1e12

.control
op
set supply = "$&v(vdd)"

* Every dc run opens a plot of its own, so the step counters are kept in the const plot.
setplot const
let supply = $supply
set wr_singlescale
set wr_vecnames

* SUPPLY STEPS
* From the corner's supply down to 50 mV in steps of 10 mV, a fixed count of steps. Each half of
* the butterfly is swept in 400 points, so the step is 0.375 mV at 150 mV.
let floor_v = 0.05
let steps = floor((supply - floor_v) / 0.01 + 0.5)
let k = 0
while k <= steps
  let level = supply - 0.01 * k
  let point = level / 400
  set tag = "$&k"
  set level = "$&level"
  set point = "$&point"
  alter vdd dc = $level

  * Q FORCED, QB READ
  alter rforceqb = 1e12
  alter rforceq = 1
  dc vforceq 0 $level $point
  wrdata step{$tag}_q.txt v(q) v(qb) v(vdd)

  * QB FORCED, Q READ
  alter rforceq = 1e12
  alter rforceqb = 1
  dc vforceqb 0 $level $point
  wrdata step{$tag}_qb.txt v(q) v(qb) v(vdd)

  setplot const
  let k = k + 1
end
.endc
.end
