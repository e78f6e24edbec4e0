* case 1: a step of Y2 from 0.8 to 0.9 V on the built cell at 1.2 IBIAS, its loop closed by a behavioural gain
.include ../../cells/ddcc_gm.spice
vdd vdd 0 {supply}
* 1.2 times IBIAS
vctl ctl 0 6u
gbias 0 vbn ctl 0 1
xdiode1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
vy1 y1 0 1.4
vy2 y2 0 0.8
vy3 y3 0 0.8
vp p 0 1.3
vn n 0 1.3
* A gain of 1e9 ohm on I(P) - I(N), currents into the cell, stands in for the fold and the X follower.
bx x 0 v = 1.1+1e9*(i(vn)-i(vp))
xgm y1 y2 y3 x p n vbn vdd 0 ddcc_gm
.control
set num_threads=1
dc vy2 0.8 0.9 0.1
let error = (-(v(x)[1]-v(x)[0])/0.1-1)*100
echo "gain error from Y2 about case 1 = $&error %"
.endc
.end
