DDCC+ loop phase margin into 1 pF
* benches/stability.py writes the kit's corner to header.spice and the block, cut at the gate of M4, to
* ddcc_cut.spice.
.include header.spice
.include ddcc_cut.spice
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

* LOOP BREAK
* vinj sits between X and the gate of M4, which the cut block brings out as its last port. It holds the loop's DC
* point and injects the test signal, and since the gate draws no current the loop gain is -V(X)/V(XF).
vy y 0 {vref}
vz z 0 {vref}
cl x 0 1p
ix 0 x dc 0
vinj xf x dc 0 ac 1
xdut y y y x z ibias vdd 0 xf ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
foreach forced -20u 0 20u
  set hold = ( ix=$forced )
  .include operating_point.ctl
  ac dec 100 1k 1g
  let loop = -v(x)/v(xf)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when gain = 0 fall = 1
  meas ac lag find phase when gain = 0 fall = 1
  let margin = 180 + lag
  let megahertz = unity/1e6
  echo "unity_mhz = $&megahertz"
  echo "phase_margin_deg = $&margin"
end
echo "restarts = $restarts"
.endc
.end
