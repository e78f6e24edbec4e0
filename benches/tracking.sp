DDCC+ tracking of I(Z) to I(X)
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
* A current source forces I(X), so the loop holds X. Y1 sits at VREF plus vmove, which takes X with it, and Z is
* held at VREF through the ammeter vzm, whose current is the current into Z.
vmove move 0 0
by1 y1 0 v = {vref} + v(move)
vy y 0 {vref}
vzm ref z 0
vref ref 0 {vref}
ix 0 x dc 0
xdut y1 y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
* X at VREF, then at VREF - 0.3 V and VREF + 0.3 V, where at 1.62 V MXP and its cascode have least room
* (design review, S2). At each, the error of I(Z)/I(X) at every forced current and the Z current at I(X) = 0.
foreach move 0 -0.3 0.3
  foreach forced 0 -1u 1u -2u 2u -5u 5u -10u 10u -20u 20u
    set hold = ( vmove=$move ix=$forced )
    .include operating_point.ctl
    let level = v(x)
    let current = i(vzm)*1e9
    echo "point $move $forced x $&level iz_na $&current"
    if $forced = 0
      echo "offset_na = $&current"
    else
      let error = abs(i(vzm)/$forced - 1)*100
      echo "error_pct = $&error"
    end
  end
end
echo "restarts = $restarts"
.endc
.end
