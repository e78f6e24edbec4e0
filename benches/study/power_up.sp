* power-up from 0 V of the DDCC+ in cells/, at the corner of the file run before this one
.include ../../cells/ddcc_gm.spice
.include ../../cells/ddcc.spice
.param vref=1.1 scale=1 step=1

* SUPPLY, BIAS AND INPUTS
vsupply vdd 0 pwl(0 0 10u {supply})
ibias vdd ibias pwl(0 0 10u {5u*scale})
vy1 y1 0 {vref+0.2*step}
vy2 y2 0 {vref-0.1*step}
vy3 y3 0 {vref}
vz z 0 {vref}
xdut y1 y2 y3 x z ibias vdd 0 ddcc

.control
set num_threads=1
* IBIAS SCALES, THEN EVERY Y AT VREF
foreach run 1 0.8 1.2 vref
  if $run eq vref
    alterparam scale = 1
    alterparam step = 0
  else
    alterparam scale = $run
  end
  reset
  tran 1u 800u 0 1u uic
  let error = v(x) - (v(y1) - v(y2) + v(y3))
  meas tran mean avg error from=750u to=800u
  let deviation = abs(error - mean)
  meas tran settled when deviation=1m fall=last
  meas tran late max deviation from=300u to=800u
  let mean_mv = mean*1000
  let settled_us = settled*1e6
  let late_mv = late*1000
  echo "run $run: error_mv = $&mean_mv settled_us = $&settled_us largest_after_300us_mv = $&late_mv"
end
.endc
.end
