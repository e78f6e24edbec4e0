DDCC+ gain from each Y to X
.param ibias_scale=1

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {5u*ibias_scale}

* INPUTS
* The source vpoint picks one of 25 input points: VREF, each Y stepped alone, then case 1 of the design review and
* its mirror, each followed by a step of 0.1 V toward VREF in Y1 and in Y2.
* Y3 takes no step about the case points, since X then sits on the edge of its own window and every step of Y3
* inside the input window would take X past VREF +- 0.3 V.
vpoint point 0 0
by1 y1 0 v = {vref} + pwl(v(point), 0, 0, 1, -0.3, 2, -0.2, 3, -0.1, 4, 0.1, 5, 0.2, 6, 0.3, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0.3, 20, 0.2, 21, 0.3, 22, -0.3, 23, -0.2, 24, -0.3)
by2 y2 0 v = {vref} + pwl(v(point), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, -0.3, 8, -0.2, 9, -0.1, 10, 0.1, 11, 0.2, 12, 0.3, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, -0.3, 20, -0.3, 21, -0.2, 22, 0.3, 23, 0.3, 24, 0.2)
by3 y3 0 v = {vref} + pwl(v(point), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, -0.3, 14, -0.2, 15, -0.1, 16, 0.1, 17, 0.2, 18, 0.3, 19, -0.3, 20, -0.3, 21, -0.3, 22, 0.3, 23, 0.3, 24, 0.3)
vz z 0 {vref}
xdut y1 y2 y3 x z ibias vdd 0 ddcc

* Start the fold and the gm cell near their working point. Without it a point can land on a state with
* nodes beyond the rails, which the circuit cannot reach.
.nodeset v(xdut.p)={vdd-0.45} v(xdut.n)={vdd-0.45} v(xdut.xgm.s1)=0.55 v(xdut.xgm.s2)=0.55 v(xdut.xgm.s3)=0.55 v(xdut.xgm.s4)=0.55

* Shunt every node with 1 Tohm. Without it, ngspice's first iterations in some of our runs reached voltages where the
* kit's xhigh_po resistance expression overflows, which voids the run.
.option rshunt=1e12

.control
* Each point is its own operating point, checked against V(Y1) - V(Y2) + V(Y3). A point whose X strays over 50 mV
* from it is a false state of the solver: start afresh with a transient from power-up and keep what it gives,
* whatever it is. The transient start is set back to ngspice's default after use. benches/gain.py takes the errors
* from the printed points.
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  alter vpoint = $point
  op
  if abs(v(x) - v(y1) + v(y2) - v(y3)) > 0.05
    reset
    alter vpoint = $point
    optran 0 0 0 1u 2m 0
    op
    optran 1 1 1 100n 10u 0
  end
  echo "point $point x $&v(x) y1 $&v(y1) y2 $&v(y2) y3 $&v(y3)"
end
.endc
.end
