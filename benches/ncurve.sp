N-curve of cell8t with the write port half-selected
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}

* HALF-SELECTED WRITE PORT
vwwl wwl 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vvvss vvss 0 {vdd}

* Q SWEEP
vq q 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
dc vq 0 $supply 1m
let iq = -i(vq)
wrdata ncurve.txt v(q) iq v(qb)
.endc
.end
