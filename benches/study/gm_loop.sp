* gm cell in an ideal loop: gain error and the case 1 input
* Each cell drives X through a behavioural gain of 1e10 ohm on I(P) - I(N), so only
* the cell's own errors remain, the loop gain is above 80 dB.
.include gm_parts.sp

* INPUTS
vy1 y1 0 1.1
vy2 y2 0 1.1
vy3 y3 0 1.1

* SINK BIAS
vctl ctl 0 5u
gd4 0 vb4 ctl 0 1
gd8 0 vb8 ctl 0 1
gd10 0 vb10 ctl 0 1
gd12 0 vb12 ctl 0 1
xd4 vb4 vb4 0 sink4
xd8 vb8 vb8 0 sink8
xd10 vb10 vb10 0 sink10
xd12 vb12 vb12 0 sink12

* CELLS
* a and b are the plan (80/1 and 40/2 inputs on the gm/ID 4 sink), c to e the 80/1
* input on the gm/ID 8, 10 and 12 sinks, f the 160/0.5 input on the gm/ID 12 sink.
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
bxa xa 0 v = 1.1+1e10*(i(vna)-i(vpa))
bxb xb 0 v = 1.1+1e10*(i(vnb)-i(vpb))
bxc xc 0 v = 1.1+1e10*(i(vnc)-i(vpc))
bxd xd 0 v = 1.1+1e10*(i(vnd)-i(vpd))
bxe xe 0 v = 1.1+1e10*(i(vne)-i(vpe))
bxf xf 0 v = 1.1+1e10*(i(vnf)-i(vpf))
xca pa na y1 y2 y3 xa vb4 s1a s2a s3a s4a cell_in80x1_sink4 squares=40
xcb pb nb y1 y2 y3 xb vb4 s1b s2b s3b s4b cell_in40x2_sink4 squares=40
xcc pc nc y1 y2 y3 xc vb8 s1c s2c s3c s4c cell_in80x1_sink8 squares=40
xcd pd nd y1 y2 y3 xd vb10 s1d s2d s3d s4d cell_in80x1_sink10 squares=40
xce pe ne y1 y2 y3 xe vb12 s1e s2e s3e s4e cell_in80x1_sink12 squares=40
xcf pf nf y1 y2 y3 xf vb12 s1f s2f s3f s4f cell_in160x05_sink12 squares=40

* INJECTION
* 50 nA pulled from the M3 source shows how far a sink current error moves X.
vinj inj 0 0
gia s3a 0 inj 0 1
gib s3b 0 inj 0 1
gic s3c 0 inj 0 1
gid s3d 0 inj 0 1
gie s3e 0 inj 0 1
gif s3f 0 inj 0 1

.control
set num_threads=1
foreach scale 1.0 0.8
  let ib = 5e-6*$scale
  alter vctl dc = $&ib
  echo "IBIAS scale $scale"

  * GAIN ERROR AS IN THE GAIN BENCH
  foreach y 1 2 3
    let sgn = 1
    if $y = 2
      let sgn = -1
    end
    dc vy$y 0.8 1.4 0.1
    foreach k a b c d e f
      let xv = v(x$k)
      let x0 = xv[3]
      let emax = 0
      foreach j 0 1 2 4 5 6
        let jj = $j
        let e = abs((xv[jj]-x0)/(sgn*(0.1*jj-0.3))-1)*100
        if e > emax
          let emax = e
        end
      end
      let ss1 = vecmin(v(s1$k))
      let ss2 = vecmin(v(s2$k))
      let ss3 = vecmin(v(s3$k))
      let ss4 = vecmin(v(s4$k))
      echo "cell $k scale $scale: gain error y$y = $&emax % lowest sinks vds = $&ss1 $&ss2 $&ss3 $&ss4"
    end
  end

  * CASE 1 POINTS AND SENSITIVITY TO A SINK ERROR
  foreach point 0 1 2
    if $point = 0
      set xexp = 1.1
    end
    if $point = 1
      alter vy1 dc = 1.4
      alter vy2 dc = 0.8
      alter vy3 dc = 0.8
      set xexp = 1.4
    end
    if $point = 2
      alter vy1 dc = 0.8
      alter vy2 dc = 1.4
      alter vy3 dc = 1.4
      set xexp = 0.8
    end
    dc vinj 0 50n 50n
    foreach k a b c d e f
      let xv = v(x$k)
      let xerr = (xv[0]-$xexp)*1000
      let shift = (xv[1]-xv[0])*1000
      let ss1 = v(s1$k)[0]
      let ss2 = v(s2$k)[0]
      let ss3 = v(s3$k)[0]
      let ss4 = v(s4$k)[0]
      echo "cell $k scale $scale point $point: X error_mv = $&xerr shift for 50 nA at M3 source_mv = $&shift sinks vds = $&ss1 $&ss2 $&ss3 $&ss4"
    end
  end
  alter vy1 dc = 1.1
  alter vy2 dc = 1.1
  alter vy3 dc = 1.1
end
.endc
.end
