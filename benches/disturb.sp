read disturb of a row of sixteen cell8t on one footer, 32 back-to-back reads a word
vdd vdd 0 {vdd}
xfooter rwl vvss vdd 0 footer

* READ CYCLE
* The tile reads at a 10 ns cycle. PRE_N releases the bit lines 0.2 ns before RWL rises and
* precharges them again 0.1 ns after it falls, and every edge takes 50 ps. The run stops before
* a 33rd read begins.
.param tcycle=10n tfirst=1n thigh=4n tedge=50p tlead=0.2n tlag=0.1n reads=32
vrwl rwl 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh} {tcycle})
vpre pre_n 0 pulse(0 {vdd} {tfirst - tlead} {tedge} {tedge} {thigh + tlead + tlag + tedge} {tcycle})

* STEP PACING
* The dip of QB comes as RD's drain collapses, 0.1 to 2 ns after RWL rises, between the edges that
* cut the time step. This unloaded source turns every 50 ps in that part of each cycle (it repeats
* from its start every 10 ns, the cycle with tfirst at 1 ns), which holds the step short there.
vpace pace 0 pwl(
+ 0 0 1.10n 0 1.15n 1 1.20n 0 1.25n 1 1.30n 0 1.35n 1 1.40n 0
+ 1.45n 1 1.50n 0 1.55n 1 1.60n 0 1.65n 1 1.70n 0 1.75n 1 1.80n 0
+ 1.85n 1 1.90n 0 1.95n 1 2.00n 0 2.05n 1 2.10n 0 2.15n 1 2.20n 0
+ 2.25n 1 2.30n 0 2.35n 1 2.40n 0 2.45n 1 2.50n 0 2.55n 1 2.60n 0
+ 2.65n 1 2.70n 0 2.75n 1 2.80n 0 2.85n 1 2.90n 0 2.95n 1 3.00n 0
+ 10n 0
+ ) r=0
rpace pace 0 1k

* BIT-LINE LOAD
* cbl stands for the read ports of the other 15 rows of the column. RBL of one extracted cell8t
* holds 1.06 fF at tt with RBL at VDD, RWL low and VVSS parked (ac run of
* tests/cases/rbl_capacitance.sp), of which 0.80 fF is wiring and 0.26 fF the drain and overlap of
* RA, and 15 times that is 15.9 fF. The precharge pfet is the 2 um device that restores a tile bit
* line at sf and -40 C.
.param cbl=15.9f wpre=2 lpre=0.15
.subckt column rwl pre_n vvss q qb vdd vss
xcell vss rwl vdd vdd rbl vvss q qb vdd vss cell8t
xpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l={lpre} ad={wpre*0.29} as={wpre*0.29}
+ pd={2*(wpre+0.29)} ps={2*(wpre+0.29)} nrd={0.29/wpre} nrs={0.29/wpre}
cbl rbl vss {cbl}
.ends

* ROW
* Cell 15 is next to the footer and cell 0 at the far end. Between neighbours VVSS runs on met2
* across one cell (about 16 squares at 0.125 ohm each).
.param rstep=2
xc0 rwl pre_n v0 q0 qb0 vdd 0 column
xc1 rwl pre_n v1 q1 qb1 vdd 0 column
xc2 rwl pre_n v2 q2 qb2 vdd 0 column
xc3 rwl pre_n v3 q3 qb3 vdd 0 column
xc4 rwl pre_n v4 q4 qb4 vdd 0 column
xc5 rwl pre_n v5 q5 qb5 vdd 0 column
xc6 rwl pre_n v6 q6 qb6 vdd 0 column
xc7 rwl pre_n v7 q7 qb7 vdd 0 column
xc8 rwl pre_n v8 q8 qb8 vdd 0 column
xc9 rwl pre_n v9 q9 qb9 vdd 0 column
xc10 rwl pre_n v10 q10 qb10 vdd 0 column
xc11 rwl pre_n v11 q11 qb11 vdd 0 column
xc12 rwl pre_n v12 q12 qb12 vdd 0 column
xc13 rwl pre_n v13 q13 qb13 vdd 0 column
xc14 rwl pre_n v14 q14 qb14 vdd 0 column
xc15 rwl pre_n vvss q15 qb15 vdd 0 column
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
* b0 to b15 are the values of Q, set for each word from the control block.
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1 b7=1 b8=1 b9=1 b10=1 b11=1 b12=1 b13=1 b14=1 b15=1
.ic v(q0)={vdd*b0} v(qb0)={vdd*(1-b0)} v(q1)={vdd*b1} v(qb1)={vdd*(1-b1)}
.ic v(q2)={vdd*b2} v(qb2)={vdd*(1-b2)} v(q3)={vdd*b3} v(qb3)={vdd*(1-b3)}
.ic v(q4)={vdd*b4} v(qb4)={vdd*(1-b4)} v(q5)={vdd*b5} v(qb5)={vdd*(1-b5)}
.ic v(q6)={vdd*b6} v(qb6)={vdd*(1-b6)} v(q7)={vdd*b7} v(qb7)={vdd*(1-b7)}
.ic v(q8)={vdd*b8} v(qb8)={vdd*(1-b8)} v(q9)={vdd*b9} v(qb9)={vdd*(1-b9)}
.ic v(q10)={vdd*b10} v(qb10)={vdd*(1-b10)} v(q11)={vdd*b11} v(qb11)={vdd*(1-b11)}
.ic v(q12)={vdd*b12} v(qb12)={vdd*(1-b12)} v(q13)={vdd*b13} v(qb13)={vdd*(1-b13)}
.ic v(q14)={vdd*b14} v(qb14)={vdd*(1-b14)} v(q15)={vdd*b15} v(qb15)={vdd*(1-b15)}

.control
* WORDS
* 1: one 0 next to the footer, 2: the same 0 at the far end, 3: all 0, 4: checkerboard
set words = ( 1 2 3 4 )
set word1 = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 )
set word2 = ( 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set word3 = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set word4 = ( 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 )
set nodes = ( q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 q15 qb15 )

op
let supply = v(vdd)
set supply = "$&supply"
let tfirst = 1e-9
let tcycle = 10e-9
let before = tfirst - 0.3e-9
let last = before + 31 * tcycle
let tstop = tfirst + 32 * tcycle - 0.5e-9
set before = "$&before"
set last = "$&last"
set tstop = "$&tstop"

* The running worsts are shell variables, because each tran makes a new plot and a vector
* made before it is no longer in scope.
set worst_mv = -1
set dip_mv = 0
set lift_mv = 0
set worst_word = 0
set worst_cell = 0
set worst_qb = 0
set vvss_first_v = $supply
set vvss_last_v = $supply
foreach word $words
  if $word = 1
    set bits = ( $word1 )
  end
  if $word = 2
    set bits = ( $word2 )
  end
  if $word = 3
    set bits = ( $word3 )
  end
  if $word = 4
    set bits = ( $word4 )
  end
  let cell = 0
  foreach bit $bits
    set name = "b$&cell"
    alterparam $name = $bit
    let cell = cell + 1
  end
  if cell <> 16
    echo "disturb: word $word holds $&cell bits, not 16"
    quit 1
  end
  reset

  * With the paced steps a 100 ps step reads the excursion within 0.5 mV of a 10 ps step on the
  * extracted row at tt, sf and ff, where without them it read 2.7 mV low at tt.
  tran 100p $tstop

  * EXCURSION OF EVERY STORAGE NODE
  * Each node is measured from its own level just before the first read, down and up.
  let word_mv = 0
  let index = 0
  foreach node $nodes
    meas tran level find v($node) at=$before
    meas tran low min v($node) from=$before to=$tstop
    meas tran high max v($node) from=$before to=$tstop
    let down = 1000 * (level - low)
    let up = 1000 * (high - level)
    if down > $dip_mv
      set dip_mv = "$&down"
    end
    if up > $lift_mv
      set lift_mv = "$&up"
    end
    let node_mv = down
    if up > down
      let node_mv = up
    end
    if node_mv > word_mv
      let word_mv = node_mv
    end
    if node_mv > $worst_mv
      set worst_mv = "$&node_mv"
      set worst_word = $word
      let cell = floor(index / 2)
      let qb = index - 2 * cell
      set worst_cell = "$&cell"
      set worst_qb = "$&qb"
    end
    let index = index + 1
  end

  * VVSS BEFORE THE FIRST AND THE LAST READ
  meas tran first find v(vvss) at=$before
  meas tran final find v(vvss) at=$last
  echo word{$word}_mv = $&word_mv
  echo word{$word}_vvss_first_v = $&first
  echo word{$word}_vvss_last_v = $&final
  if first < $vvss_first_v
    set vvss_first_v = "$&first"
  end
  if final < $vvss_last_v
    set vvss_last_v = "$&final"
  end
end

* FIGURES
* The VVSS levels are the lowest of the four words.
echo "excursion_mv = $worst_mv"
echo "dip_mv = $dip_mv"
echo "lift_mv = $lift_mv"
echo "worst_word = $worst_word"
echo "worst_cell = $worst_cell"
echo "worst_qb = $worst_qb"
echo "vvss_first_v = $vvss_first_v"
echo "vvss_last_v = $vvss_last_v"
.endc
.end
