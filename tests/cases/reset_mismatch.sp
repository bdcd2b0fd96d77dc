drain current of one nfet_01v8 across reset with mismatch on
vdrain drain 0 1.2
vgate gate 0 0.6
xprobe drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* Every reset starts a new plot, so each current is kept in a string variable.
.control
op
let current = 1e9 * @m.xprobe.msky130_fd_pr__nfet_01v8[id]
set first = "$&current"
reset
op
let current = 1e9 * @m.xprobe.msky130_fd_pr__nfet_01v8[id]
set after_reset = "$&current"
alterparam mismatch_factor=0
reset
op
let current = 1e9 * @m.xprobe.msky130_fd_pr__nfet_01v8[id]
set nominal = "$&current"
alterparam mismatch_factor=1
reset
op
let current = 1e9 * @m.xprobe.msky130_fd_pr__nfet_01v8[id]
echo "first_na = $first"
echo "after_reset_na = $after_reset"
echo "nominal_na = $nominal"
echo "after_alterparam_na = $&current"
.endc
.end
