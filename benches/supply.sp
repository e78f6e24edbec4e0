DDCC+ supply current
.param ibias_scale=1 ibias_raise=1
.include ddcc_state.inc
* The nodesets start Newton so near the answer that ngspice's default reltol of 1e-3 stops it up to 0.3 mV short.
.option reltol=1e-6
* Shunt every node with 1 Tohm. tests/test_operating_point.py runs these decks on the block as it stood with R_D in
* res_xhigh_po, where Newton's first steps reach voltages at which that resistor's expression overflows, and without
* the shunt ngspice's error voids the run even where the point then converges.
.option rshunt=1e12

* SUPPLY AND BIAS
* IBIAS is drawn from the same supply, so the current of vsupply is I(VDD) plus IBIAS. Both ramp from zero in the
* power-up run that restarts a stray operating point.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc {5u*ibias_scale*ibias_raise} pwl(0 0 10u {5u*ibias_scale*ibias_raise})

* INPUTS
vy y 0 {vref}
vz z 0 {vref}
xdut y y y x z ibias vdd 0 ddcc

.control
.include ddcc_nodes.ctl
set restarts = 0
* NOMINAL IBIAS
.include operating_point.ctl
let drawn = @ibias[dc]
set nominal = "$&drawn"
let current = -i(vsupply)*1e6
echo "idd_ua = $&current"
* 1.2 TIMES IBIAS
alterparam ibias_raise = 1.2
reset
.include operating_point.ctl
if abs(@ibias[dc]/$nominal - 1.2) > 1e-6
  echo "IBIAS did not rise to 1.2 times, so the run is void"
  quit 1
else
  let current = -i(vsupply)*1e6
  echo "idd_ua = $&current"
end
echo "restarts = $restarts"
.endc
.end
