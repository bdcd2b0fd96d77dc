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
* 1 pS puts a plateau into each inverter curve, so it is lowered to the value that the fit tables
* use. At 1e-17 S the figure at sf moved from 220 to 210 mV and the one at tt stayed at 110 mV.
.option gmin=1e-15

* CONVERGENCE
* On the extracted cell at sf and fs_cold the operating point at the start of each sweep fails
* Newton, gmin and source stepping and is found by ngspice's transient fallback, and points
* inside a sweep fail too. With the default ten gmin and source steps the free node then jumped
* by up to 96 mV within a sweep, the curves crossed up to 111 times, and steps with lobes of
* 40 mV failed. A hundred steps each leave at most 8 crossings there.
.option gminsteps=100 srcsteps=100

* LOOP CUT
* Each storage node is driven through its own resistor, 1 ohm to force it and 1e18 ohm to leave
* it free, so a mismatch sample stays the same cell through every step. The 1 Tohm of hold.sp is
* not free here: at -40 C it draws more than the devices carry and held the retention voltage at
* sf at 380 mV, where the cell holds down to 220 mV.
vforceq forceq 0 0
rforceq forceq q 1e18
vforceqb forceqb 0 0
rforceqb forceqb qb 1e18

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
  alter rforceqb = 1e18
  alter rforceq = 1
  dc vforceq 0 $level $point
  wrdata step{$tag}_q.txt v(q) v(qb) v(vdd)

  * QB FORCED, Q READ
  alter rforceq = 1e18
  alter rforceqb = 1
  dc vforceqb 0 $level $point
  wrdata step{$tag}_qb.txt v(q) v(qb) v(vdd)

  setplot const
  let k = k + 1
end
.endc
.end
