* case 4: headroom of the input sinks at the bottom of the window
.include gm_parts.sp

* INPUT DEVICES ON IDEAL SINKS
* Gate at 0.8 V, so 0.8 V minus VGS is what a real sink gets.
vload p 0 1.5
vlow g 0 0.8
vcur cur 0 5u
xa p g sa in80x1
xb p g sb in40x2
xc p g sc in160x05
xq p g sq in80x2
ga sa 0 cur 0 1
gb sb 0 cur 0 1
gc sc 0 cur 0 1
gq sq 0 cur 0 1

* SINKS ALONE
* Each sink has its own diode-connected copy fed with I_B, and a swept drain.
vctl ctl 0 5u
vdrain dr 0 0.6
gd4 0 vb4 ctl 0 1
gd8 0 vb8 ctl 0 1
gd10 0 vb10 ctl 0 1
gd12 0 vb12 ctl 0 1
gd14 0 vb14 ctl 0 1
xd4 vb4 vb4 0 sink4
xd8 vb8 vb8 0 sink8
xd10 vb10 vb10 0 sink10
xd12 vb12 vb12 0 sink12
xd14 vb14 vb14 0 sink14
v4 dr d4 0
v8 dr d8 0
v10 dr d10 0
v12 dr d12 0
v14 dr d14 0
xs4 d4 vb4 0 sink4
xs8 d8 vb8 0 sink8
xs10 d10 vb10 0 sink10
xs12 d12 vb12 0 sink12
xs14 d14 vb14 0 sink14

* INPUT DEVICE ON EACH SINK
* The 80/1 input device with its gate swept, as in the cell with all inputs equal.
vgate gin 0 1.1
vl4 pl4 0 1.5
vl8 pl8 0 1.5
vl10 pl10 0 1.5
vl12 pl12 0 1.5
vl14 pl14 0 1.5
xi4 pl4 gin si4 in80x1
xi8 pl8 gin si8 in80x1
xi10 pl10 gin si10 in80x1
xi12 pl12 gin si12 in80x1
xi14 pl14 gin si14 in80x1
xt4 si4 vb4 0 sink4
xt8 si8 vb8 0 sink8
xt10 si10 vb10 0 sink10
xt12 si12 vb12 0 sink12
xt14 si14 vb14 0 sink14

.control
set num_threads=1
set noaskquit
echo "corner: $temp C"

* VGS AT THE WINDOW BOTTOM
foreach i 1.8u 5u 10u
  alter vcur dc = $i
  op
  let vgs_a = v(g)-v(sa)
  let vgs_b = v(g)-v(sb)
  let vgs_c = v(g)-v(sc)
  let vgs_q = v(g)-v(sq)
  echo "vgs at $i: 80/1 = $&vgs_a  40/2 = $&vgs_b  160/0.5 = $&vgs_c  80/2 = $&vgs_q"
end

* SINK OPERATING POINT
alter vcur dc = 5u
dc vctl 4.9u 5.1u 0.2u
foreach k 4 8 10 12 14
  let vb = v(vb$k)
  let gmid = 0.04/(vb[1]-vb[0])
  let vgsk = (vb[0]+vb[1])/2
  echo "sink$k diode: vgs = $&vgsk gm/id = $&gmid"
end

* SINK CURRENT AGAINST ITS DRAIN
* The saturation line through 0.5 V and 0.7 V takes out the output conductance, which
* cancels between matched pairs, so the knee is read against that line.
dc vdrain 0 0.8 0.002
foreach k 4 8 10 12 14
  let isk = i(v$k)
  meas dc iref find isk at=0.6
  meas dc ilow find isk at=0.5
  meas dc ihigh find isk at=0.7
  let gsat = (ihigh-ilow)/0.2
  let rel = isk/(iref+gsat*(v(dr)-0.6))
  meas dc knee1 when rel=0.99 cross=1
  meas dc knee01 when rel=0.999 cross=1
  meas dc rel015 find rel at=0.15
  meas dc rel020 find rel at=0.2
  meas dc rel025 find rel at=0.25
  meas dc rel030 find rel at=0.3
  let gsatn = gsat/iref
  echo "sink$k: iref = $&iref gds/id = $&gsatn knee 1% = $&knee1 knee 0.1% = $&knee01 deficit at 0.15 0.20 0.25 0.30 V = $&rel015 $&rel020 $&rel025 $&rel030"
end

* BRANCH AGAINST ITS GATE
dc vgate 0.6 1.5 0.005
foreach k 4 8 10 12 14
  let isk = -i(vl$k)
  meas dc i11 find isk at=1.1
  let rel = isk/i11
  meas dc rel08 find rel at=0.8
  meas dc vds08 find v(si$k) at=0.8
  meas dc g99 when rel=0.99 cross=1
  echo "branch sink$k: I(0.8)/I(1.1) = $&rel08 sink vds at 0.8 = $&vds08 gate for 99% = $&g99"
end
.endc
.end
