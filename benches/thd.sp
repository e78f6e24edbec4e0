DDCC+ distortion from Y1 to X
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
* 0.4 Vpp at 10 kHz on Y1 about VREF, X unloaded.
vy1 y1 0 dc {vref} sin({vref} 0.2 10k)
vy y 0 {vref}
vz z 0 {vref}
xdut y1 y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
.include operating_point.ctl
* Four periods settle, and the five after them are kept as 8192 samples, whose last one falls a step short of the
* end. ngspice pads any other count to a power of two, which smears the harmonics. Five whole periods put
* harmonic k of 10 kHz in bin 5k of the transform, so no window is needed. X still moves by about 30 uV between
* 300 us and 400 us, which read as 0.02% of distortion in five periods from 200 us.
tran 61.03515625n 899.93896484375u 400u 61.03515625n
fourier 10k v(x)
linearize v(x)
set specwindow = none
fft v(x)
let spectrum = mag(v(x))
let fundamental = spectrum[5]
let harmonics = 0
foreach bin 10 15 20 25 30 35 40 45
  let harmonics = harmonics + spectrum[$bin]^2
end
let distortion = sqrt(harmonics)/fundamental*100
echo "thd_pct = $&distortion"
echo "restarts = $restarts"
.endc
.end
