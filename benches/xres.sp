DDCC+ X resistance
.param ibias_scale=1
.include ddcc_state.inc
* The nodesets start Newton so near the answer that ngspice's default reltol of 1e-3 stops it up to 0.3 mV short.
.option reltol=1e-6
* Shunt every node with 1 Tohm, so that a node that a planted fault leaves floating still has a path to ground.
* With MZL cut off by the starve_z_rgc patch, the operating point at tt does not converge without it.
.option rshunt=1e12

* SUPPLY AND BIAS
* Both ramp from zero in the power-up run that restarts a stray operating point.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc {5u*ibias_scale} pwl(0 0 10u {5u*ibias_scale})

* INPUTS
* A current source forces I(X) and carries the 1 A test current, so the loop holds X. No voltage source sits on X,
* since one would open the loop (design review, R5).
vy y 0 {vref}
vz z 0 {vref}
ix 0 x dc 0 ac 1
xdut y y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
* Each forced I(X) is its own operating point. X is printed at each, and the resistance is the largest abs(V(X))
* for 1 A into X from 10 Hz to 100 kHz.
foreach forced -20u 0 20u
  set hold = ( ix=$forced )
  .include operating_point.ctl
  let level = v(x)
  echo "point $forced x $&level"
  ac dec 20 10 100k
  let resistance = abs(v(x))
  meas ac largest max resistance
  echo "rx_ohm = $&largest"
end
echo "restarts = $restarts"
.endc
.end
