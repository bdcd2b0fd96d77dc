small-signal capacitance of RBL of one cell8t, RWL low and VVSS parked at VDD
vdd vdd 0 {vdd}
vrbl rbl 0 dc {vdd} ac 1
xdut 0 0 vdd vdd rbl vdd q qb vdd 0 cell8t
.nodeset v(q)={vdd} v(qb)=0

.control
ac lin 1 1meg 1meg
let c_ff = 1e15 * imag(-i(vrbl)) / (2 * pi * 1e6)
echo "rbl_ff = $&c_ff"
.endc
.end
