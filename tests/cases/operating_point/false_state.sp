DDCC+ offset at X, as the offset bench stood before the power-up restart
.option seed=12250069
.param vdd=1.8 vref=1.1 ibias_scale=1
.temp 27

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {5u*ibias_scale}

* INPUTS
vy y 0 {vref}
vz z 0 {vref}
xdut y y y x z ibias vdd 0 ddcc

.nodeset v(xdut.p)={vdd-0.45} v(xdut.n)={vdd-0.45} v(xdut.xgm.s1)=0.55 v(xdut.xgm.s2)=0.55 v(xdut.xgm.s3)=0.55 v(xdut.xgm.s4)=0.55
.option rshunt=1e12

.control
op
* The old restart: ngspice's transient operating point, which lands on a state far outside the rails at this seed.
if abs(v(x) - v(y)) > 0.05
  reset
  optran 0 0 0 1u 2m 0
  op
  optran 1 1 1 100n 10u 0
end
write false_state.raw
.endc
.end
