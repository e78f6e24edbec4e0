DDCC+ ringing of X after a kick, unloaded
.param ibias_scale=1
.include ddcc_state.inc
.option reltol=1e-6
.option rshunt=1e12

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc {5u*ibias_scale} pwl(0 0 10u {5u*ibias_scale})

vy y 0 {vref}
vz z 0 {vref}
* A pulse of 1 uA for 20 ns into X shakes the outer loop and the one through Cc and OS.
ikick 0 x dc 0
xdut y y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
.include operating_point.ctl
* The supplies' power-up ramps would restart the block in the transient, so they are held at their levels.
let level = v(vdd)
set supply = "$&level"
let level = @ibias[dc]
set bias = "$&level"
alter @vsupply[pwl] = [ 0 $supply 1 $supply ]
alter @ibias[pwl] = [ 0 $bias 1 $bias ]
alter @ikick[pulse] = [ 0 1u 0.2u 1n 1n 20n 10u 0 ]
tran 1n 3u 0 1n
meas tran swing pp v(x) from=2u to=3u
let microvolts = swing*1e6
echo "ring_uv = $&microvolts"
echo "restarts = $restarts"
.endc
.end
