DDCC+ Z output resistance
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
* A current source forces I(X), so the loop holds X (design review, R5). Z is set to VREF plus vstep through the
* ammeter vzm, whose current is the current into Z.
vy y 0 {vref}
vstep step 0 0
bz zset 0 v = {vref} + v(step)
vzm zset z 0
ix 0 x dc 0
xdut y y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
* At each forced I(X) and each level of Z, rz is 20 mV over the change of I(Z) between Z 10 mV below and 10 mV
* above the level. X and Z are printed at the level itself.
foreach forced -20u 0 20u
  foreach level -0.15 0 0.15
    foreach offset 0 -0.01 0.01
      let step = $level + $offset
      set step = "$&step"
      set hold = ( ix=$forced vstep=$step )
      .include operating_point.ctl
      if $offset = 0
        let xlevel = v(x)
        let zlevel = v(z)
        echo "point $forced $level x $&xlevel z $&zlevel"
      end
      * Each operating point is a plot of its own. The step takes the current below from its plot, since a variable
      * would keep only six digits of it.
      if $offset = -0.01
        set below = $curplot
      end
      if $offset = 0.01
        let change = i(vzm) - {$below}.vzm#branch
      end
    end
    let resistance = 0.02/change/1e6
    echo "rz_mohm = $&resistance"
  end
end
echo "restarts = $restarts"
.endc
.end
