standby leakage of one cell8t for each stored value, VVSS parked at VDD
* Each cell returns its current through its own VSS source, so the current of that source is
* all that the cell draws from VDD, the write bit lines, RBL and VVSS together.
xzero wwl rwl wbl wblb rbl vvss qzero qbzero vdd vsszero cell8t
xone wwl rwl wbl wblb rbl vvss qone qbone vdd vssone cell8t
vvsszero vsszero 0 0
vvssone vssone 0 0
vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vvvss vvss 0 {vdd}
.option gmin=1e-15
.nodeset v(qzero)=0 v(qbzero)={vdd} v(qone)={vdd} v(qbone)=0

.control
op
if v(qzero) > 0.1 * v(vdd) or v(qone) < 0.9 * v(vdd)
  echo "leakage: a cell does not hold the value it was set to"
  quit 1
end
let leak_q0_pa = 1e12 * i(vvsszero)
let leak_q1_pa = 1e12 * i(vvssone)
echo "leak_q0_pa = $&leak_q0_pa"
echo "leak_q1_pa = $&leak_q1_pa"
.endc
.end
