DDCC+ gain from each Y to X
.param ibias_scale=1
.include ddcc_state.inc
* The nodesets start Newton so near the answer that ngspice's default reltol of 1e-3 stops it up to 0.3 mV short.
.option reltol=1e-6
* Shunt every node with 1 Tohm. tests/test_operating_point.py runs these decks on the block as it stood with R_D in
* res_xhigh_po, where Newton's first steps reach voltages at which that resistor's expression overflows, and without
* the shunt ngspice's error voids the run even where the point then converges.
.option rshunt=1e12

* SUPPLY AND BIAS
* Both ramp from zero in the power-up run that restarts a stray operating point.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc {5u*ibias_scale} pwl(0 0 10u {5u*ibias_scale})

* INPUTS
* The source vpoint picks one of 25 input points: VREF, each Y stepped alone, then case 1 of the design review and
* its mirror, each followed by a step of 0.1 V toward VREF in Y1 and in Y2.
* Y3 takes no step about the case points, since X then sits on the edge of its own window and every step of Y3
* inside the input window would take X past VREF +- 0.3 V.
vpoint point 0 0
by1 y1 0 v = {vref} + pwl(v(point), 0, 0, 1, -0.3, 2, -0.2, 3, -0.1, 4, 0.1, 5, 0.2, 6, 0.3, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0.3, 20, 0.2, 21, 0.3, 22, -0.3, 23, -0.2, 24, -0.3)
by2 y2 0 v = {vref} + pwl(v(point), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, -0.3, 8, -0.2, 9, -0.1, 10, 0.1, 11, 0.2, 12, 0.3, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, -0.3, 20, -0.3, 21, -0.2, 22, 0.3, 23, 0.3, 24, 0.2)
by3 y3 0 v = {vref} + pwl(v(point), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, -0.3, 14, -0.2, 15, -0.1, 16, 0.1, 17, 0.2, 18, 0.3, 19, -0.3, 20, -0.3, 21, -0.3, 22, 0.3, 23, 0.3, 24, 0.3)
vref ref 0 {vref}
vz z 0 {vref}
xdut y1 y2 y3 x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
* Each point is its own operating point. Its X and inputs are printed in mV from VREF, so that echo's six digits
* fall on the step. benches/gain.py takes the errors.
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  set hold = ( vpoint=$point )
  .include operating_point.ctl
  let dx = (v(x) - v(ref))*1000
  let d1 = (v(y1) - v(ref))*1000
  let d2 = (v(y2) - v(ref))*1000
  let d3 = (v(y3) - v(ref))*1000
  echo "point $point x $&dx y1 $&d1 y2 $&d2 y3 $&d3"
end
echo "restarts = $restarts"
.endc
.end
