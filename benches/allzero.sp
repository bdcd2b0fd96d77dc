first read of a row of sixteen cell8t that all store 0, with a weak read stack at the far end
vdd vdd 0 {vdd}
xfooter rwl vvss vdd 0 footer

* READ CYCLE
* The same 10 ns cycle as the disturb bench: PRE_N releases the bit lines 0.2 ns before RWL
* rises, and every edge takes 50 ps.
.param tcycle=10n tfirst=1n thigh=4n tedge=50p tlead=0.2n tlag=0.1n
vrwl rwl 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh} {tcycle})
vpre pre_n 0 pulse(0 {vdd} {tfirst - tlead} {tedge} {tedge} {thigh + tlead + tlag + tedge} {tcycle})

* SENSING
* The control block cannot read a .param, so the swing, the sense time and the end of the run are
* carried by sources. The run ends where RWL starts to fall, so that a bit line that reaches the
* swing only after the read fails its measurement instead of being timed on a later edge.
.param cbl=15.9f swing=0.1 tsense=3n
vswing swing 0 {swing}
vtsense tsense 0 {tsense}
vtstop tstop 0 {tfirst + tedge + thigh}

* BIT-LINE LOAD
* cbl and the precharge pfet are those of the disturb bench.
.param wpre=2 lpre=0.15
.subckt bitline rbl pre_n vdd vss
xpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l={lpre} ad={wpre*0.29} as={wpre*0.29}
+ pd={2*(wpre+0.29)} ps={2*(wpre+0.29)} nrd={0.29/wpre} nrs={0.29/wpre}
cbl rbl vss {cbl}
.ends

.subckt column rwl pre_n vvss q qb rbl vdd vss
xcell vss rwl vdd vdd rbl vvss q qb vdd vss cell8t
xline rbl pre_n vdd vss bitline
.ends

.subckt weak_column rwl pre_n vvss q qb rbl vdd vss
xcell vss rwl vdd vdd rbl vvss q qb vdd vss cell8t_weak
xline rbl pre_n vdd vss bitline
.ends

* ROW
* Cell 15 is next to the footer and the weak cell 0 at the far end, 2 ohm of VVSS between
* neighbours as in the disturb bench.
.param rstep=2
xc0 rwl pre_n v0 q0 qb0 rbl0 vdd 0 weak_column
xc1 rwl pre_n v1 q1 qb1 rbl1 vdd 0 column
xc2 rwl pre_n v2 q2 qb2 rbl2 vdd 0 column
xc3 rwl pre_n v3 q3 qb3 rbl3 vdd 0 column
xc4 rwl pre_n v4 q4 qb4 rbl4 vdd 0 column
xc5 rwl pre_n v5 q5 qb5 rbl5 vdd 0 column
xc6 rwl pre_n v6 q6 qb6 rbl6 vdd 0 column
xc7 rwl pre_n v7 q7 qb7 rbl7 vdd 0 column
xc8 rwl pre_n v8 q8 qb8 rbl8 vdd 0 column
xc9 rwl pre_n v9 q9 qb9 rbl9 vdd 0 column
xc10 rwl pre_n v10 q10 qb10 rbl10 vdd 0 column
xc11 rwl pre_n v11 q11 qb11 rbl11 vdd 0 column
xc12 rwl pre_n v12 q12 qb12 rbl12 vdd 0 column
xc13 rwl pre_n v13 q13 qb13 rbl13 vdd 0 column
xc14 rwl pre_n v14 q14 qb14 rbl14 vdd 0 column
xc15 rwl pre_n vvss q15 qb15 rbl15 vdd 0 column
r0 v0 v1 {rstep}
r1 v1 v2 {rstep}
r2 v2 v3 {rstep}
r3 v3 v4 {rstep}
r4 v4 v5 {rstep}
r5 v5 v6 {rstep}
r6 v6 v7 {rstep}
r7 v7 v8 {rstep}
r8 v8 v9 {rstep}
r9 v9 v10 {rstep}
r10 v10 v11 {rstep}
r11 v11 v12 {rstep}
r12 v12 v13 {rstep}
r13 v13 v14 {rstep}
r14 v14 vvss {rstep}

* STORED WORD
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd}
.ic v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd}
.ic v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}

.control
* The levels are shell variables, because the vectors of the op plot are out of scope after tran.
op
let supply = v(vdd)
let half = supply / 2
let level = supply - v(swing)
let sense = v(tsense)
let tstop = v(tstop)
set supply = "$&supply"
set half = "$&half"
set level = "$&level"
set sense = "$&sense"
set tstop = "$&tstop"

* A 10 ps step holds the times within 0.5 ps of a 1 ps step at tt.
tran 10p $tstop

* TIMES TO THE SWING
* Falls count from VDD. The bit line starts the read 50 to 60 mV above it, from the charge the
* precharge pfet leaves on it as it turns off.
meas tran weak_s trig v(rwl) val=$half rise=1 targ v(rbl0) val=$level fall=1
meas tran nominal_s trig v(rwl) val=$half rise=1 targ v(rbl1) val=$level fall=1

* LEVELS AT THE SENSE TIME
meas tran rwl_s when v(rwl)=$half rise=1
let at = rwl_s + $sense
set at = "$&at"
meas tran weak_v find v(rbl0) at=$at
meas tran nominal_v find v(rbl1) at=$at
meas tran vvss_v find v(vvss) at=$at

* FIGURES
let weak_ns = 1e9 * weak_s
let nominal_ns = 1e9 * nominal_s
let weak_mv = 1000 * ($supply - weak_v)
let nominal_mv = 1000 * ($supply - nominal_v)
let vvss_mv = 1000 * vvss_v
echo "weak_ns = $&weak_ns"
echo "nominal_ns = $&nominal_ns"
echo "weak_mv = $&weak_mv"
echo "nominal_mv = $&nominal_mv"
echo "vvss_mv = $&vvss_mv"
.endc
.end
