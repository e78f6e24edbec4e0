DDCC+ offset at X
.param ibias_scale=1

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {5u*ibias_scale}

* INPUTS
vy y 0 {vref}
vz z 0 {vref}
xdut y y y x z ibias vdd 0 ddcc

* Start the fold and the gm cell near their working point. Without it the operating point can land on a state with
* nodes beyond the rails, which the circuit cannot reach.
.nodeset v(xdut.p)={vdd-0.45} v(xdut.n)={vdd-0.45} v(xdut.xgm.s1)=0.55 v(xdut.xgm.s2)=0.55 v(xdut.xgm.s3)=0.55 v(xdut.xgm.s4)=0.55

* Shunt every node with 1 Tohm. Without it, ngspice's first iterations in some of our runs reached voltages where the
* kit's xhigh_po resistance expression overflows, which voids the run.
.option rshunt=1e12

.control
op
* A point whose X strays over 50 mV from Y is a false state of the solver, 30 sigma of the offset away. Start
* afresh with a transient from power-up and keep what it gives. The transient start is set back to ngspice's
* default after each use.
if abs(v(x) - v(y)) > 0.05
  reset
  optran 0 0 0 1u 2m 0
  op
  optran 1 1 1 100n 10u 0
end
let vos = (v(x) - v(y))*1000
echo "vos_mv = $&vos"
.endc
.end
