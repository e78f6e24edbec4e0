DDCC+ bandwidth from each Y to X into 1 pF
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
vy1 y1 0 dc {vref} ac 0
vy2 y2 0 dc {vref} ac 0
vy3 y3 0 dc {vref} ac 0
vz z 0 {vref}
cl x 0 1p
xdut y1 y2 y3 x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
.include operating_point.ctl
* One input at a time carries the small signal. Its -3 dB point is taken from the gain at 10 Hz, and the first
* fall past it counts, so that a peak above the low-frequency gain is not taken for the edge.
foreach input vy1 vy2 vy3
  alter @vy1[acmag] = 0
  alter @vy2[acmag] = 0
  alter @vy3[acmag] = 0
  alter @{$input}[acmag] = 1
  ac dec 50 10 1g
  let gain = db(v(x))
  let edge = gain[0] - 3
  meas ac corner when gain = edge fall = 1
  let megahertz = corner/1e6
  echo "f3db_mhz = $&megahertz"
  let rise = vecmax(gain) - gain[0]
  echo "peak_db = $&rise"
end
echo "restarts = $restarts"
.endc
.end
