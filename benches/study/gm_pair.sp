* case 1: transfer of one degenerated pair against its differential input
.include gm_parts.sp

* INPUTS ABOUT VREF
vcm cm 0 1.1
vd vdn 0 0
byp yp 0 v = v(cm)+v(vdn)/2
byn yn 0 v = v(cm)-v(vdn)/2

* SINK BIAS
vctl ctl 0 5u
gd4 0 vb4 ctl 0 1
gd10 0 vb10 ctl 0 1
xd4 vb4 vb4 0 sink4
xd10 vb10 vb10 0 sink10

* PAIRS
* a and b are the plan (80/1 and 40/2 inputs on the gm/ID 4 sink), c to h the 80/1 input on
* the gm/ID 10 sink with 40 to 120 squares of R_D. r has 31 squares, which is what 40 squares
* become at 125 C with the model card's tc1 of -2.47e-3 /K; ngspice drops that coefficient
* because the kit writes the body resistance as a voltage-dependent expression.
vpa pa 0 1.5
vna na 0 1.5
vpb pb 0 1.5
vnb nb 0 1.5
vpc pc 0 1.5
vnc nc 0 1.5
vpd pd 0 1.5
vnd nd 0 1.5
vpe pe 0 1.5
vne ne 0 1.5
vpf pf 0 1.5
vnf nf 0 1.5
vpg pg 0 1.5
vng ng 0 1.5
vph ph 0 1.5
vnh nh 0 1.5
vpr pr 0 1.5
vnr nr 0 1.5
xa pa na yp yn vb4 saa sba pair_in80x1_sink4 squares=40
xb pb nb yp yn vb4 sab sbb pair_in40x2_sink4 squares=40
xc pc nc yp yn vb10 sac sbc pair_in80x1_sink10 squares=40
xd pd nd yp yn vb10 sad sbd pair_in80x1_sink10 squares=48
xe pe ne yp yn vb10 sae sbe pair_in80x1_sink10 squares=60
xf pf nf yp yn vb10 saf sbf pair_in80x1_sink10 squares=80
xg pg ng yp yn vb10 sag sbg pair_in80x1_sink10 squares=96
xh ph nh yp yn vb10 sah sbh pair_in80x1_sink10 squares=120
xr pr nr yp yn vb10 sar sbr pair_in80x1_sink10 squares=31

* R_D ALONE
vr40 r40 0 0.2
xr40 r40 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=114

.control
set num_threads=1
op
let rd40 = 0.2/(-i(vr40))
let rd40k = rd40/1000
echo "rd40_kohm = $&rd40k"
foreach scale 1.0 0.8 1.2
  let ib = 5e-6*$scale
  alter vctl dc = $&ib
  dc vd -1 1 0.005
  echo "IBIAS scale $scale"
  foreach k a b c d e f g h r
    let idiff = i(vn$k)-i(vp$k)
    let gd = deriv(idiff)
    meas dc g0 find gd at=0
    meas dc itail find idiff at=0.8
    meas dc i06 find idiff at=0.6
    meas dc i03 find idiff at=0.3
    let gn = gd/g0
    * A crossing beyond the sweep leaves the value at 9.
    let v70 = 9
    let v50 = 9
    let v70n = -9
    meas dc v70 when gn=0.7 fall=1
    meas dc v50 when gn=0.5 fall=1
    meas dc v70n when gn=0.7 rise=1
    meas dc g06 find gn at=0.6
    meas dc g03 find gn at=0.3
    let lin06 = i06/(0.6*g0)
    meas dc ip0 find i(vp$k) at=0
    let g0u = g0*1e6
    let ib0u = -ip0*1e6
    let i08u = itail*1e6
    echo "pair $k scale $scale: ib_ua = $&ib0u g0_us = $&g0u v70 = $&v70 v50 = $&v50 v70neg = $&v70n G(0.3)/G0 = $&g03 G(0.6)/G0 = $&g06 I(0.6)/(G0 0.6) = $&lin06 I(0.8)_ua = $&i08u"
  end
end
.endc
.end
