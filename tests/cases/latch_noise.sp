noise margin of the closed cell8t latch with series noise sources
* cell8t_noise is cell8t with the latch gates brought out: QN drives PU2 and PD2, QBN drives PU1 and PD1
xlow wwl rwl wbl wblb rbl vvss qlow qblow vdd 0 qnlow qbnlow cell8t_noise
xhigh wwl rwl wbl wblb rbl vvss qhigh qbhigh vdd 0 qnhigh qbnhigh cell8t_noise
vdd vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* READ PORT
* Standby as in the hold bench. The read test swaps this line for RWL at VDD and VVSS at 0.
.param rwl_bias=0 vvss_bias={vdd}
vrwl rwl 0 {rwl_bias}
vvvss vvss 0 {vvss_bias}

* NOISE SOURCES
* Each pair pushes its latch towards the other state: for Q = 0 the Q inverter sees QB - vn
* and the QB inverter sees Q + vn, and the reverse for Q = 1.
vnoise noise 0 0
elowq qnlow qlow noise 0 1
elowqb qbnlow qblow noise 0 -1
ehighq qnhigh qhigh noise 0 -1
ehighqb qbnhigh qbhigh noise 0 1
.nodeset v(qlow)=0 v(qblow)={vdd} v(qhigh)={vdd} v(qbhigh)=0

.control
op
let half = v(vdd) / 2
set half = "$&half"
dc vnoise 0 $half 0.5m
meas dc start_low find v(qlow) at=0
meas dc start_high find v(qhigh) at=0
meas dc flip_low find v(noise) when v(qlow)=v(qblow) rise=1
meas dc flip_high find v(noise) when v(qhigh)=v(qbhigh) fall=1
let noise_low_mv = 1000 * flip_low
let noise_high_mv = 1000 * flip_high
echo "noise_low_mv = $&noise_low_mv"
echo "noise_high_mv = $&noise_high_mv"
.endc
.end
