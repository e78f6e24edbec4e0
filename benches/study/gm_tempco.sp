* case 1 with R_D scaled for temperature, included by gm_tempco.py after the corner and the scaled cell

* SINK BIAS
* A diode of the sink's own size carries the bias, as the bias tree will.
vctl ctl 0 5u
gbias 0 vbn ctl 0 1
xdiode1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20
xdiode8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20

* INPUTS
* P and N sit where the fold's cascodes will hold them.
vy1 y1 0 1.4
vy2 y2 0 0.8
vy3 y3 0 0.8
vx x 0 1.4
vp p 0 1.5
vn n 0 1.5
vdd vdd 0 {supply}

.control
set num_threads=1
foreach scale 1.0 0.8 1.2
  let ib = 5e-6*$scale
  alter vctl dc = $&ib
  * reference slope with every input at VREF
  alter vy1 dc = 1.1
  alter vy2 dc = 1.1
  alter vy3 dc = 1.1
  dc vx 1.0 1.2 0.002
  * I(P) - I(N) with both currents into the cell, so the slope is negative
  let idiff = i(vn)-i(vp)
  let slope = deriv(idiff)
  meas dc g0 find slope at=1.1
  set g0value = $&g0
  * case 1
  alter vy1 dc = 1.4
  alter vy2 dc = 0.8
  alter vy3 dc = 0.8
  dc vx 0.8 1.8 0.002
  let idiff = i(vn)-i(vp)
  let slope = deriv(idiff)
  meas dc xbal when idiff=0
  meas dc g1 find slope when idiff=0
  let ratio = g1/$g0value
  let g0u = $g0value*1e6
  echo "case 1 at IBIAS scale $scale: slope at VREF = $&g0u uS, X at balance = $&xbal V, slope there / slope at VREF = $&ratio"
end
.endc
