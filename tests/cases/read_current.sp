read current of the cell8t read stack with QB high
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
vdd vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
vvvss vvss 0 0
.nodeset v(q)=0 v(qb)={vdd}

.control
op
if v(qb) < 0.9 * v(vdd)
  echo "read current: QB is not high"
  quit 1
end
let iread_ua = -1e6 * i(vrbl)
let rx_mv = 1000 * v(xdut.rx)
echo "iread_ua = $&iread_ua"
echo "rx_mv = $&rx_mv"
.endc
.end
