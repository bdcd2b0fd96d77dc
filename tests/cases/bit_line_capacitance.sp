small-signal capacitance of RBL of one all-zero column without cbl, the cell reading and the precharge pfet off
vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xdut wwl rwl wbl wblb rbl vvss q qb vdd 0 cell8t
.nodeset v(q)=0 v(qb)={vdd}

* BIAS OF THE READ
* RBL sits halfway down a 0.1 V swing, and VVSS where the all-zero row holds it at ss.
vrbl rbl 0 dc {vdd - 0.05} ac 1
vvvss vvss 0 0.3

* PRECHARGE
.param wpre=2 lpre=0.15
vpre pre_n 0 {vdd}
xpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l={lpre} ad={wpre*0.29} as={wpre*0.29}
+ pd={2*(wpre+0.29)} ps={2*(wpre+0.29)} nrd={0.29/wpre} nrs={0.29/wpre}

.control
ac lin 1 1meg 1meg
let c_ff = 1e15 * imag(-i(vrbl)) / (2 * pi * 1e6)
echo "rbl_ff = $&c_ff"
.endc
.end
