* mismatch of the sinks and of the whole cell, 30 samples at tt_mm
* Every instance draws its own mismatch, so one run holds all 30 samples of each variant.
* Run with corner_tt_mm.sp in front; the seed below fixes the draw.
.option seed=1
.include gm_parts.sp

* INPUTS AND BIAS
vy y 0 1.1
vdrain dr 0 0.5
vctl ctl 0 5u
videal vbi 0 5
gd4 0 vb4 ctl 0 1
gd10 0 vb10 ctl 0 1
xd4 vb4 vb4 0 sink4
xd10 vb10 vb10 0 sink10

* SINK PAIRS
* Both sinks of a pair share the diode and sit at 0.5 V, so only their own mismatch shows.
vs4a1 dr d4a1 0
vs4b1 dr d4b1 0
xs4a1 d4a1 vb4 0 sink4
xs4b1 d4b1 vb4 0 sink4
vs4a2 dr d4a2 0
vs4b2 dr d4b2 0
xs4a2 d4a2 vb4 0 sink4
xs4b2 d4b2 vb4 0 sink4
vs4a3 dr d4a3 0
vs4b3 dr d4b3 0
xs4a3 d4a3 vb4 0 sink4
xs4b3 d4b3 vb4 0 sink4
vs4a4 dr d4a4 0
vs4b4 dr d4b4 0
xs4a4 d4a4 vb4 0 sink4
xs4b4 d4b4 vb4 0 sink4
vs4a5 dr d4a5 0
vs4b5 dr d4b5 0
xs4a5 d4a5 vb4 0 sink4
xs4b5 d4b5 vb4 0 sink4
vs4a6 dr d4a6 0
vs4b6 dr d4b6 0
xs4a6 d4a6 vb4 0 sink4
xs4b6 d4b6 vb4 0 sink4
vs4a7 dr d4a7 0
vs4b7 dr d4b7 0
xs4a7 d4a7 vb4 0 sink4
xs4b7 d4b7 vb4 0 sink4
vs4a8 dr d4a8 0
vs4b8 dr d4b8 0
xs4a8 d4a8 vb4 0 sink4
xs4b8 d4b8 vb4 0 sink4
vs4a9 dr d4a9 0
vs4b9 dr d4b9 0
xs4a9 d4a9 vb4 0 sink4
xs4b9 d4b9 vb4 0 sink4
vs4a10 dr d4a10 0
vs4b10 dr d4b10 0
xs4a10 d4a10 vb4 0 sink4
xs4b10 d4b10 vb4 0 sink4
vs4a11 dr d4a11 0
vs4b11 dr d4b11 0
xs4a11 d4a11 vb4 0 sink4
xs4b11 d4b11 vb4 0 sink4
vs4a12 dr d4a12 0
vs4b12 dr d4b12 0
xs4a12 d4a12 vb4 0 sink4
xs4b12 d4b12 vb4 0 sink4
vs4a13 dr d4a13 0
vs4b13 dr d4b13 0
xs4a13 d4a13 vb4 0 sink4
xs4b13 d4b13 vb4 0 sink4
vs4a14 dr d4a14 0
vs4b14 dr d4b14 0
xs4a14 d4a14 vb4 0 sink4
xs4b14 d4b14 vb4 0 sink4
vs4a15 dr d4a15 0
vs4b15 dr d4b15 0
xs4a15 d4a15 vb4 0 sink4
xs4b15 d4b15 vb4 0 sink4
vs4a16 dr d4a16 0
vs4b16 dr d4b16 0
xs4a16 d4a16 vb4 0 sink4
xs4b16 d4b16 vb4 0 sink4
vs4a17 dr d4a17 0
vs4b17 dr d4b17 0
xs4a17 d4a17 vb4 0 sink4
xs4b17 d4b17 vb4 0 sink4
vs4a18 dr d4a18 0
vs4b18 dr d4b18 0
xs4a18 d4a18 vb4 0 sink4
xs4b18 d4b18 vb4 0 sink4
vs4a19 dr d4a19 0
vs4b19 dr d4b19 0
xs4a19 d4a19 vb4 0 sink4
xs4b19 d4b19 vb4 0 sink4
vs4a20 dr d4a20 0
vs4b20 dr d4b20 0
xs4a20 d4a20 vb4 0 sink4
xs4b20 d4b20 vb4 0 sink4
vs4a21 dr d4a21 0
vs4b21 dr d4b21 0
xs4a21 d4a21 vb4 0 sink4
xs4b21 d4b21 vb4 0 sink4
vs4a22 dr d4a22 0
vs4b22 dr d4b22 0
xs4a22 d4a22 vb4 0 sink4
xs4b22 d4b22 vb4 0 sink4
vs4a23 dr d4a23 0
vs4b23 dr d4b23 0
xs4a23 d4a23 vb4 0 sink4
xs4b23 d4b23 vb4 0 sink4
vs4a24 dr d4a24 0
vs4b24 dr d4b24 0
xs4a24 d4a24 vb4 0 sink4
xs4b24 d4b24 vb4 0 sink4
vs4a25 dr d4a25 0
vs4b25 dr d4b25 0
xs4a25 d4a25 vb4 0 sink4
xs4b25 d4b25 vb4 0 sink4
vs4a26 dr d4a26 0
vs4b26 dr d4b26 0
xs4a26 d4a26 vb4 0 sink4
xs4b26 d4b26 vb4 0 sink4
vs4a27 dr d4a27 0
vs4b27 dr d4b27 0
xs4a27 d4a27 vb4 0 sink4
xs4b27 d4b27 vb4 0 sink4
vs4a28 dr d4a28 0
vs4b28 dr d4b28 0
xs4a28 d4a28 vb4 0 sink4
xs4b28 d4b28 vb4 0 sink4
vs4a29 dr d4a29 0
vs4b29 dr d4b29 0
xs4a29 d4a29 vb4 0 sink4
xs4b29 d4b29 vb4 0 sink4
vs4a30 dr d4a30 0
vs4b30 dr d4b30 0
xs4a30 d4a30 vb4 0 sink4
xs4b30 d4b30 vb4 0 sink4
vs10a1 dr d10a1 0
vs10b1 dr d10b1 0
xs10a1 d10a1 vb10 0 sink10
xs10b1 d10b1 vb10 0 sink10
vs10a2 dr d10a2 0
vs10b2 dr d10b2 0
xs10a2 d10a2 vb10 0 sink10
xs10b2 d10b2 vb10 0 sink10
vs10a3 dr d10a3 0
vs10b3 dr d10b3 0
xs10a3 d10a3 vb10 0 sink10
xs10b3 d10b3 vb10 0 sink10
vs10a4 dr d10a4 0
vs10b4 dr d10b4 0
xs10a4 d10a4 vb10 0 sink10
xs10b4 d10b4 vb10 0 sink10
vs10a5 dr d10a5 0
vs10b5 dr d10b5 0
xs10a5 d10a5 vb10 0 sink10
xs10b5 d10b5 vb10 0 sink10
vs10a6 dr d10a6 0
vs10b6 dr d10b6 0
xs10a6 d10a6 vb10 0 sink10
xs10b6 d10b6 vb10 0 sink10
vs10a7 dr d10a7 0
vs10b7 dr d10b7 0
xs10a7 d10a7 vb10 0 sink10
xs10b7 d10b7 vb10 0 sink10
vs10a8 dr d10a8 0
vs10b8 dr d10b8 0
xs10a8 d10a8 vb10 0 sink10
xs10b8 d10b8 vb10 0 sink10
vs10a9 dr d10a9 0
vs10b9 dr d10b9 0
xs10a9 d10a9 vb10 0 sink10
xs10b9 d10b9 vb10 0 sink10
vs10a10 dr d10a10 0
vs10b10 dr d10b10 0
xs10a10 d10a10 vb10 0 sink10
xs10b10 d10b10 vb10 0 sink10
vs10a11 dr d10a11 0
vs10b11 dr d10b11 0
xs10a11 d10a11 vb10 0 sink10
xs10b11 d10b11 vb10 0 sink10
vs10a12 dr d10a12 0
vs10b12 dr d10b12 0
xs10a12 d10a12 vb10 0 sink10
xs10b12 d10b12 vb10 0 sink10
vs10a13 dr d10a13 0
vs10b13 dr d10b13 0
xs10a13 d10a13 vb10 0 sink10
xs10b13 d10b13 vb10 0 sink10
vs10a14 dr d10a14 0
vs10b14 dr d10b14 0
xs10a14 d10a14 vb10 0 sink10
xs10b14 d10b14 vb10 0 sink10
vs10a15 dr d10a15 0
vs10b15 dr d10b15 0
xs10a15 d10a15 vb10 0 sink10
xs10b15 d10b15 vb10 0 sink10
vs10a16 dr d10a16 0
vs10b16 dr d10b16 0
xs10a16 d10a16 vb10 0 sink10
xs10b16 d10b16 vb10 0 sink10
vs10a17 dr d10a17 0
vs10b17 dr d10b17 0
xs10a17 d10a17 vb10 0 sink10
xs10b17 d10b17 vb10 0 sink10
vs10a18 dr d10a18 0
vs10b18 dr d10b18 0
xs10a18 d10a18 vb10 0 sink10
xs10b18 d10b18 vb10 0 sink10
vs10a19 dr d10a19 0
vs10b19 dr d10b19 0
xs10a19 d10a19 vb10 0 sink10
xs10b19 d10b19 vb10 0 sink10
vs10a20 dr d10a20 0
vs10b20 dr d10b20 0
xs10a20 d10a20 vb10 0 sink10
xs10b20 d10b20 vb10 0 sink10
vs10a21 dr d10a21 0
vs10b21 dr d10b21 0
xs10a21 d10a21 vb10 0 sink10
xs10b21 d10b21 vb10 0 sink10
vs10a22 dr d10a22 0
vs10b22 dr d10b22 0
xs10a22 d10a22 vb10 0 sink10
xs10b22 d10b22 vb10 0 sink10
vs10a23 dr d10a23 0
vs10b23 dr d10b23 0
xs10a23 d10a23 vb10 0 sink10
xs10b23 d10b23 vb10 0 sink10
vs10a24 dr d10a24 0
vs10b24 dr d10b24 0
xs10a24 d10a24 vb10 0 sink10
xs10b24 d10b24 vb10 0 sink10
vs10a25 dr d10a25 0
vs10b25 dr d10b25 0
xs10a25 d10a25 vb10 0 sink10
xs10b25 d10b25 vb10 0 sink10
vs10a26 dr d10a26 0
vs10b26 dr d10b26 0
xs10a26 d10a26 vb10 0 sink10
xs10b26 d10b26 vb10 0 sink10
vs10a27 dr d10a27 0
vs10b27 dr d10b27 0
xs10a27 d10a27 vb10 0 sink10
xs10b27 d10b27 vb10 0 sink10
vs10a28 dr d10a28 0
vs10b28 dr d10b28 0
xs10a28 d10a28 vb10 0 sink10
xs10b28 d10b28 vb10 0 sink10
vs10a29 dr d10a29 0
vs10b29 dr d10b29 0
xs10a29 d10a29 vb10 0 sink10
xs10b29 d10b29 vb10 0 sink10
vs10a30 dr d10a30 0
vs10b30 dr d10b30 0
xs10a30 d10a30 vb10 0 sink10
xs10b30 d10b30 vb10 0 sink10

* CELLS IN AN IDEAL LOOP
* p is the plan sink (gm/ID 4), q the proposed sink (gm/ID 10), i ideal sinks, so i holds the
* input quad alone. All use the 80/1 input device and 40 squares.
vpp1 pp1 0 1.5
vnp1 np1 0 1.5
bxp1 xp1 0 v = 1.1+1e9*(i(vnp1)-i(vpp1))
xcp1 pp1 np1 y y y xp1 vb4 s1p1 s2p1 s3p1 s4p1 cell_in80x1_sink4 squares=40
vpp2 pp2 0 1.5
vnp2 np2 0 1.5
bxp2 xp2 0 v = 1.1+1e9*(i(vnp2)-i(vpp2))
xcp2 pp2 np2 y y y xp2 vb4 s1p2 s2p2 s3p2 s4p2 cell_in80x1_sink4 squares=40
vpp3 pp3 0 1.5
vnp3 np3 0 1.5
bxp3 xp3 0 v = 1.1+1e9*(i(vnp3)-i(vpp3))
xcp3 pp3 np3 y y y xp3 vb4 s1p3 s2p3 s3p3 s4p3 cell_in80x1_sink4 squares=40
vpp4 pp4 0 1.5
vnp4 np4 0 1.5
bxp4 xp4 0 v = 1.1+1e9*(i(vnp4)-i(vpp4))
xcp4 pp4 np4 y y y xp4 vb4 s1p4 s2p4 s3p4 s4p4 cell_in80x1_sink4 squares=40
vpp5 pp5 0 1.5
vnp5 np5 0 1.5
bxp5 xp5 0 v = 1.1+1e9*(i(vnp5)-i(vpp5))
xcp5 pp5 np5 y y y xp5 vb4 s1p5 s2p5 s3p5 s4p5 cell_in80x1_sink4 squares=40
vpp6 pp6 0 1.5
vnp6 np6 0 1.5
bxp6 xp6 0 v = 1.1+1e9*(i(vnp6)-i(vpp6))
xcp6 pp6 np6 y y y xp6 vb4 s1p6 s2p6 s3p6 s4p6 cell_in80x1_sink4 squares=40
vpp7 pp7 0 1.5
vnp7 np7 0 1.5
bxp7 xp7 0 v = 1.1+1e9*(i(vnp7)-i(vpp7))
xcp7 pp7 np7 y y y xp7 vb4 s1p7 s2p7 s3p7 s4p7 cell_in80x1_sink4 squares=40
vpp8 pp8 0 1.5
vnp8 np8 0 1.5
bxp8 xp8 0 v = 1.1+1e9*(i(vnp8)-i(vpp8))
xcp8 pp8 np8 y y y xp8 vb4 s1p8 s2p8 s3p8 s4p8 cell_in80x1_sink4 squares=40
vpp9 pp9 0 1.5
vnp9 np9 0 1.5
bxp9 xp9 0 v = 1.1+1e9*(i(vnp9)-i(vpp9))
xcp9 pp9 np9 y y y xp9 vb4 s1p9 s2p9 s3p9 s4p9 cell_in80x1_sink4 squares=40
vpp10 pp10 0 1.5
vnp10 np10 0 1.5
bxp10 xp10 0 v = 1.1+1e9*(i(vnp10)-i(vpp10))
xcp10 pp10 np10 y y y xp10 vb4 s1p10 s2p10 s3p10 s4p10 cell_in80x1_sink4 squares=40
vpp11 pp11 0 1.5
vnp11 np11 0 1.5
bxp11 xp11 0 v = 1.1+1e9*(i(vnp11)-i(vpp11))
xcp11 pp11 np11 y y y xp11 vb4 s1p11 s2p11 s3p11 s4p11 cell_in80x1_sink4 squares=40
vpp12 pp12 0 1.5
vnp12 np12 0 1.5
bxp12 xp12 0 v = 1.1+1e9*(i(vnp12)-i(vpp12))
xcp12 pp12 np12 y y y xp12 vb4 s1p12 s2p12 s3p12 s4p12 cell_in80x1_sink4 squares=40
vpp13 pp13 0 1.5
vnp13 np13 0 1.5
bxp13 xp13 0 v = 1.1+1e9*(i(vnp13)-i(vpp13))
xcp13 pp13 np13 y y y xp13 vb4 s1p13 s2p13 s3p13 s4p13 cell_in80x1_sink4 squares=40
vpp14 pp14 0 1.5
vnp14 np14 0 1.5
bxp14 xp14 0 v = 1.1+1e9*(i(vnp14)-i(vpp14))
xcp14 pp14 np14 y y y xp14 vb4 s1p14 s2p14 s3p14 s4p14 cell_in80x1_sink4 squares=40
vpp15 pp15 0 1.5
vnp15 np15 0 1.5
bxp15 xp15 0 v = 1.1+1e9*(i(vnp15)-i(vpp15))
xcp15 pp15 np15 y y y xp15 vb4 s1p15 s2p15 s3p15 s4p15 cell_in80x1_sink4 squares=40
vpp16 pp16 0 1.5
vnp16 np16 0 1.5
bxp16 xp16 0 v = 1.1+1e9*(i(vnp16)-i(vpp16))
xcp16 pp16 np16 y y y xp16 vb4 s1p16 s2p16 s3p16 s4p16 cell_in80x1_sink4 squares=40
vpp17 pp17 0 1.5
vnp17 np17 0 1.5
bxp17 xp17 0 v = 1.1+1e9*(i(vnp17)-i(vpp17))
xcp17 pp17 np17 y y y xp17 vb4 s1p17 s2p17 s3p17 s4p17 cell_in80x1_sink4 squares=40
vpp18 pp18 0 1.5
vnp18 np18 0 1.5
bxp18 xp18 0 v = 1.1+1e9*(i(vnp18)-i(vpp18))
xcp18 pp18 np18 y y y xp18 vb4 s1p18 s2p18 s3p18 s4p18 cell_in80x1_sink4 squares=40
vpp19 pp19 0 1.5
vnp19 np19 0 1.5
bxp19 xp19 0 v = 1.1+1e9*(i(vnp19)-i(vpp19))
xcp19 pp19 np19 y y y xp19 vb4 s1p19 s2p19 s3p19 s4p19 cell_in80x1_sink4 squares=40
vpp20 pp20 0 1.5
vnp20 np20 0 1.5
bxp20 xp20 0 v = 1.1+1e9*(i(vnp20)-i(vpp20))
xcp20 pp20 np20 y y y xp20 vb4 s1p20 s2p20 s3p20 s4p20 cell_in80x1_sink4 squares=40
vpp21 pp21 0 1.5
vnp21 np21 0 1.5
bxp21 xp21 0 v = 1.1+1e9*(i(vnp21)-i(vpp21))
xcp21 pp21 np21 y y y xp21 vb4 s1p21 s2p21 s3p21 s4p21 cell_in80x1_sink4 squares=40
vpp22 pp22 0 1.5
vnp22 np22 0 1.5
bxp22 xp22 0 v = 1.1+1e9*(i(vnp22)-i(vpp22))
xcp22 pp22 np22 y y y xp22 vb4 s1p22 s2p22 s3p22 s4p22 cell_in80x1_sink4 squares=40
vpp23 pp23 0 1.5
vnp23 np23 0 1.5
bxp23 xp23 0 v = 1.1+1e9*(i(vnp23)-i(vpp23))
xcp23 pp23 np23 y y y xp23 vb4 s1p23 s2p23 s3p23 s4p23 cell_in80x1_sink4 squares=40
vpp24 pp24 0 1.5
vnp24 np24 0 1.5
bxp24 xp24 0 v = 1.1+1e9*(i(vnp24)-i(vpp24))
xcp24 pp24 np24 y y y xp24 vb4 s1p24 s2p24 s3p24 s4p24 cell_in80x1_sink4 squares=40
vpp25 pp25 0 1.5
vnp25 np25 0 1.5
bxp25 xp25 0 v = 1.1+1e9*(i(vnp25)-i(vpp25))
xcp25 pp25 np25 y y y xp25 vb4 s1p25 s2p25 s3p25 s4p25 cell_in80x1_sink4 squares=40
vpp26 pp26 0 1.5
vnp26 np26 0 1.5
bxp26 xp26 0 v = 1.1+1e9*(i(vnp26)-i(vpp26))
xcp26 pp26 np26 y y y xp26 vb4 s1p26 s2p26 s3p26 s4p26 cell_in80x1_sink4 squares=40
vpp27 pp27 0 1.5
vnp27 np27 0 1.5
bxp27 xp27 0 v = 1.1+1e9*(i(vnp27)-i(vpp27))
xcp27 pp27 np27 y y y xp27 vb4 s1p27 s2p27 s3p27 s4p27 cell_in80x1_sink4 squares=40
vpp28 pp28 0 1.5
vnp28 np28 0 1.5
bxp28 xp28 0 v = 1.1+1e9*(i(vnp28)-i(vpp28))
xcp28 pp28 np28 y y y xp28 vb4 s1p28 s2p28 s3p28 s4p28 cell_in80x1_sink4 squares=40
vpp29 pp29 0 1.5
vnp29 np29 0 1.5
bxp29 xp29 0 v = 1.1+1e9*(i(vnp29)-i(vpp29))
xcp29 pp29 np29 y y y xp29 vb4 s1p29 s2p29 s3p29 s4p29 cell_in80x1_sink4 squares=40
vpp30 pp30 0 1.5
vnp30 np30 0 1.5
bxp30 xp30 0 v = 1.1+1e9*(i(vnp30)-i(vpp30))
xcp30 pp30 np30 y y y xp30 vb4 s1p30 s2p30 s3p30 s4p30 cell_in80x1_sink4 squares=40
vpq1 pq1 0 1.5
vnq1 nq1 0 1.5
bxq1 xq1 0 v = 1.1+1e9*(i(vnq1)-i(vpq1))
xcq1 pq1 nq1 y y y xq1 vb10 s1q1 s2q1 s3q1 s4q1 cell_in80x1_sink10 squares=40
vpq2 pq2 0 1.5
vnq2 nq2 0 1.5
bxq2 xq2 0 v = 1.1+1e9*(i(vnq2)-i(vpq2))
xcq2 pq2 nq2 y y y xq2 vb10 s1q2 s2q2 s3q2 s4q2 cell_in80x1_sink10 squares=40
vpq3 pq3 0 1.5
vnq3 nq3 0 1.5
bxq3 xq3 0 v = 1.1+1e9*(i(vnq3)-i(vpq3))
xcq3 pq3 nq3 y y y xq3 vb10 s1q3 s2q3 s3q3 s4q3 cell_in80x1_sink10 squares=40
vpq4 pq4 0 1.5
vnq4 nq4 0 1.5
bxq4 xq4 0 v = 1.1+1e9*(i(vnq4)-i(vpq4))
xcq4 pq4 nq4 y y y xq4 vb10 s1q4 s2q4 s3q4 s4q4 cell_in80x1_sink10 squares=40
vpq5 pq5 0 1.5
vnq5 nq5 0 1.5
bxq5 xq5 0 v = 1.1+1e9*(i(vnq5)-i(vpq5))
xcq5 pq5 nq5 y y y xq5 vb10 s1q5 s2q5 s3q5 s4q5 cell_in80x1_sink10 squares=40
vpq6 pq6 0 1.5
vnq6 nq6 0 1.5
bxq6 xq6 0 v = 1.1+1e9*(i(vnq6)-i(vpq6))
xcq6 pq6 nq6 y y y xq6 vb10 s1q6 s2q6 s3q6 s4q6 cell_in80x1_sink10 squares=40
vpq7 pq7 0 1.5
vnq7 nq7 0 1.5
bxq7 xq7 0 v = 1.1+1e9*(i(vnq7)-i(vpq7))
xcq7 pq7 nq7 y y y xq7 vb10 s1q7 s2q7 s3q7 s4q7 cell_in80x1_sink10 squares=40
vpq8 pq8 0 1.5
vnq8 nq8 0 1.5
bxq8 xq8 0 v = 1.1+1e9*(i(vnq8)-i(vpq8))
xcq8 pq8 nq8 y y y xq8 vb10 s1q8 s2q8 s3q8 s4q8 cell_in80x1_sink10 squares=40
vpq9 pq9 0 1.5
vnq9 nq9 0 1.5
bxq9 xq9 0 v = 1.1+1e9*(i(vnq9)-i(vpq9))
xcq9 pq9 nq9 y y y xq9 vb10 s1q9 s2q9 s3q9 s4q9 cell_in80x1_sink10 squares=40
vpq10 pq10 0 1.5
vnq10 nq10 0 1.5
bxq10 xq10 0 v = 1.1+1e9*(i(vnq10)-i(vpq10))
xcq10 pq10 nq10 y y y xq10 vb10 s1q10 s2q10 s3q10 s4q10 cell_in80x1_sink10 squares=40
vpq11 pq11 0 1.5
vnq11 nq11 0 1.5
bxq11 xq11 0 v = 1.1+1e9*(i(vnq11)-i(vpq11))
xcq11 pq11 nq11 y y y xq11 vb10 s1q11 s2q11 s3q11 s4q11 cell_in80x1_sink10 squares=40
vpq12 pq12 0 1.5
vnq12 nq12 0 1.5
bxq12 xq12 0 v = 1.1+1e9*(i(vnq12)-i(vpq12))
xcq12 pq12 nq12 y y y xq12 vb10 s1q12 s2q12 s3q12 s4q12 cell_in80x1_sink10 squares=40
vpq13 pq13 0 1.5
vnq13 nq13 0 1.5
bxq13 xq13 0 v = 1.1+1e9*(i(vnq13)-i(vpq13))
xcq13 pq13 nq13 y y y xq13 vb10 s1q13 s2q13 s3q13 s4q13 cell_in80x1_sink10 squares=40
vpq14 pq14 0 1.5
vnq14 nq14 0 1.5
bxq14 xq14 0 v = 1.1+1e9*(i(vnq14)-i(vpq14))
xcq14 pq14 nq14 y y y xq14 vb10 s1q14 s2q14 s3q14 s4q14 cell_in80x1_sink10 squares=40
vpq15 pq15 0 1.5
vnq15 nq15 0 1.5
bxq15 xq15 0 v = 1.1+1e9*(i(vnq15)-i(vpq15))
xcq15 pq15 nq15 y y y xq15 vb10 s1q15 s2q15 s3q15 s4q15 cell_in80x1_sink10 squares=40
vpq16 pq16 0 1.5
vnq16 nq16 0 1.5
bxq16 xq16 0 v = 1.1+1e9*(i(vnq16)-i(vpq16))
xcq16 pq16 nq16 y y y xq16 vb10 s1q16 s2q16 s3q16 s4q16 cell_in80x1_sink10 squares=40
vpq17 pq17 0 1.5
vnq17 nq17 0 1.5
bxq17 xq17 0 v = 1.1+1e9*(i(vnq17)-i(vpq17))
xcq17 pq17 nq17 y y y xq17 vb10 s1q17 s2q17 s3q17 s4q17 cell_in80x1_sink10 squares=40
vpq18 pq18 0 1.5
vnq18 nq18 0 1.5
bxq18 xq18 0 v = 1.1+1e9*(i(vnq18)-i(vpq18))
xcq18 pq18 nq18 y y y xq18 vb10 s1q18 s2q18 s3q18 s4q18 cell_in80x1_sink10 squares=40
vpq19 pq19 0 1.5
vnq19 nq19 0 1.5
bxq19 xq19 0 v = 1.1+1e9*(i(vnq19)-i(vpq19))
xcq19 pq19 nq19 y y y xq19 vb10 s1q19 s2q19 s3q19 s4q19 cell_in80x1_sink10 squares=40
vpq20 pq20 0 1.5
vnq20 nq20 0 1.5
bxq20 xq20 0 v = 1.1+1e9*(i(vnq20)-i(vpq20))
xcq20 pq20 nq20 y y y xq20 vb10 s1q20 s2q20 s3q20 s4q20 cell_in80x1_sink10 squares=40
vpq21 pq21 0 1.5
vnq21 nq21 0 1.5
bxq21 xq21 0 v = 1.1+1e9*(i(vnq21)-i(vpq21))
xcq21 pq21 nq21 y y y xq21 vb10 s1q21 s2q21 s3q21 s4q21 cell_in80x1_sink10 squares=40
vpq22 pq22 0 1.5
vnq22 nq22 0 1.5
bxq22 xq22 0 v = 1.1+1e9*(i(vnq22)-i(vpq22))
xcq22 pq22 nq22 y y y xq22 vb10 s1q22 s2q22 s3q22 s4q22 cell_in80x1_sink10 squares=40
vpq23 pq23 0 1.5
vnq23 nq23 0 1.5
bxq23 xq23 0 v = 1.1+1e9*(i(vnq23)-i(vpq23))
xcq23 pq23 nq23 y y y xq23 vb10 s1q23 s2q23 s3q23 s4q23 cell_in80x1_sink10 squares=40
vpq24 pq24 0 1.5
vnq24 nq24 0 1.5
bxq24 xq24 0 v = 1.1+1e9*(i(vnq24)-i(vpq24))
xcq24 pq24 nq24 y y y xq24 vb10 s1q24 s2q24 s3q24 s4q24 cell_in80x1_sink10 squares=40
vpq25 pq25 0 1.5
vnq25 nq25 0 1.5
bxq25 xq25 0 v = 1.1+1e9*(i(vnq25)-i(vpq25))
xcq25 pq25 nq25 y y y xq25 vb10 s1q25 s2q25 s3q25 s4q25 cell_in80x1_sink10 squares=40
vpq26 pq26 0 1.5
vnq26 nq26 0 1.5
bxq26 xq26 0 v = 1.1+1e9*(i(vnq26)-i(vpq26))
xcq26 pq26 nq26 y y y xq26 vb10 s1q26 s2q26 s3q26 s4q26 cell_in80x1_sink10 squares=40
vpq27 pq27 0 1.5
vnq27 nq27 0 1.5
bxq27 xq27 0 v = 1.1+1e9*(i(vnq27)-i(vpq27))
xcq27 pq27 nq27 y y y xq27 vb10 s1q27 s2q27 s3q27 s4q27 cell_in80x1_sink10 squares=40
vpq28 pq28 0 1.5
vnq28 nq28 0 1.5
bxq28 xq28 0 v = 1.1+1e9*(i(vnq28)-i(vpq28))
xcq28 pq28 nq28 y y y xq28 vb10 s1q28 s2q28 s3q28 s4q28 cell_in80x1_sink10 squares=40
vpq29 pq29 0 1.5
vnq29 nq29 0 1.5
bxq29 xq29 0 v = 1.1+1e9*(i(vnq29)-i(vpq29))
xcq29 pq29 nq29 y y y xq29 vb10 s1q29 s2q29 s3q29 s4q29 cell_in80x1_sink10 squares=40
vpq30 pq30 0 1.5
vnq30 nq30 0 1.5
bxq30 xq30 0 v = 1.1+1e9*(i(vnq30)-i(vpq30))
xcq30 pq30 nq30 y y y xq30 vb10 s1q30 s2q30 s3q30 s4q30 cell_in80x1_sink10 squares=40
vpi1 pi1 0 1.5
vni1 ni1 0 1.5
bxi1 xi1 0 v = 1.1+1e9*(i(vni1)-i(vpi1))
xci1 pi1 ni1 y y y xi1 vbi s1i1 s2i1 s3i1 s4i1 cell_in80x1_sinkideal squares=40
vpi2 pi2 0 1.5
vni2 ni2 0 1.5
bxi2 xi2 0 v = 1.1+1e9*(i(vni2)-i(vpi2))
xci2 pi2 ni2 y y y xi2 vbi s1i2 s2i2 s3i2 s4i2 cell_in80x1_sinkideal squares=40
vpi3 pi3 0 1.5
vni3 ni3 0 1.5
bxi3 xi3 0 v = 1.1+1e9*(i(vni3)-i(vpi3))
xci3 pi3 ni3 y y y xi3 vbi s1i3 s2i3 s3i3 s4i3 cell_in80x1_sinkideal squares=40
vpi4 pi4 0 1.5
vni4 ni4 0 1.5
bxi4 xi4 0 v = 1.1+1e9*(i(vni4)-i(vpi4))
xci4 pi4 ni4 y y y xi4 vbi s1i4 s2i4 s3i4 s4i4 cell_in80x1_sinkideal squares=40
vpi5 pi5 0 1.5
vni5 ni5 0 1.5
bxi5 xi5 0 v = 1.1+1e9*(i(vni5)-i(vpi5))
xci5 pi5 ni5 y y y xi5 vbi s1i5 s2i5 s3i5 s4i5 cell_in80x1_sinkideal squares=40
vpi6 pi6 0 1.5
vni6 ni6 0 1.5
bxi6 xi6 0 v = 1.1+1e9*(i(vni6)-i(vpi6))
xci6 pi6 ni6 y y y xi6 vbi s1i6 s2i6 s3i6 s4i6 cell_in80x1_sinkideal squares=40
vpi7 pi7 0 1.5
vni7 ni7 0 1.5
bxi7 xi7 0 v = 1.1+1e9*(i(vni7)-i(vpi7))
xci7 pi7 ni7 y y y xi7 vbi s1i7 s2i7 s3i7 s4i7 cell_in80x1_sinkideal squares=40
vpi8 pi8 0 1.5
vni8 ni8 0 1.5
bxi8 xi8 0 v = 1.1+1e9*(i(vni8)-i(vpi8))
xci8 pi8 ni8 y y y xi8 vbi s1i8 s2i8 s3i8 s4i8 cell_in80x1_sinkideal squares=40
vpi9 pi9 0 1.5
vni9 ni9 0 1.5
bxi9 xi9 0 v = 1.1+1e9*(i(vni9)-i(vpi9))
xci9 pi9 ni9 y y y xi9 vbi s1i9 s2i9 s3i9 s4i9 cell_in80x1_sinkideal squares=40
vpi10 pi10 0 1.5
vni10 ni10 0 1.5
bxi10 xi10 0 v = 1.1+1e9*(i(vni10)-i(vpi10))
xci10 pi10 ni10 y y y xi10 vbi s1i10 s2i10 s3i10 s4i10 cell_in80x1_sinkideal squares=40
vpi11 pi11 0 1.5
vni11 ni11 0 1.5
bxi11 xi11 0 v = 1.1+1e9*(i(vni11)-i(vpi11))
xci11 pi11 ni11 y y y xi11 vbi s1i11 s2i11 s3i11 s4i11 cell_in80x1_sinkideal squares=40
vpi12 pi12 0 1.5
vni12 ni12 0 1.5
bxi12 xi12 0 v = 1.1+1e9*(i(vni12)-i(vpi12))
xci12 pi12 ni12 y y y xi12 vbi s1i12 s2i12 s3i12 s4i12 cell_in80x1_sinkideal squares=40
vpi13 pi13 0 1.5
vni13 ni13 0 1.5
bxi13 xi13 0 v = 1.1+1e9*(i(vni13)-i(vpi13))
xci13 pi13 ni13 y y y xi13 vbi s1i13 s2i13 s3i13 s4i13 cell_in80x1_sinkideal squares=40
vpi14 pi14 0 1.5
vni14 ni14 0 1.5
bxi14 xi14 0 v = 1.1+1e9*(i(vni14)-i(vpi14))
xci14 pi14 ni14 y y y xi14 vbi s1i14 s2i14 s3i14 s4i14 cell_in80x1_sinkideal squares=40
vpi15 pi15 0 1.5
vni15 ni15 0 1.5
bxi15 xi15 0 v = 1.1+1e9*(i(vni15)-i(vpi15))
xci15 pi15 ni15 y y y xi15 vbi s1i15 s2i15 s3i15 s4i15 cell_in80x1_sinkideal squares=40
vpi16 pi16 0 1.5
vni16 ni16 0 1.5
bxi16 xi16 0 v = 1.1+1e9*(i(vni16)-i(vpi16))
xci16 pi16 ni16 y y y xi16 vbi s1i16 s2i16 s3i16 s4i16 cell_in80x1_sinkideal squares=40
vpi17 pi17 0 1.5
vni17 ni17 0 1.5
bxi17 xi17 0 v = 1.1+1e9*(i(vni17)-i(vpi17))
xci17 pi17 ni17 y y y xi17 vbi s1i17 s2i17 s3i17 s4i17 cell_in80x1_sinkideal squares=40
vpi18 pi18 0 1.5
vni18 ni18 0 1.5
bxi18 xi18 0 v = 1.1+1e9*(i(vni18)-i(vpi18))
xci18 pi18 ni18 y y y xi18 vbi s1i18 s2i18 s3i18 s4i18 cell_in80x1_sinkideal squares=40
vpi19 pi19 0 1.5
vni19 ni19 0 1.5
bxi19 xi19 0 v = 1.1+1e9*(i(vni19)-i(vpi19))
xci19 pi19 ni19 y y y xi19 vbi s1i19 s2i19 s3i19 s4i19 cell_in80x1_sinkideal squares=40
vpi20 pi20 0 1.5
vni20 ni20 0 1.5
bxi20 xi20 0 v = 1.1+1e9*(i(vni20)-i(vpi20))
xci20 pi20 ni20 y y y xi20 vbi s1i20 s2i20 s3i20 s4i20 cell_in80x1_sinkideal squares=40
vpi21 pi21 0 1.5
vni21 ni21 0 1.5
bxi21 xi21 0 v = 1.1+1e9*(i(vni21)-i(vpi21))
xci21 pi21 ni21 y y y xi21 vbi s1i21 s2i21 s3i21 s4i21 cell_in80x1_sinkideal squares=40
vpi22 pi22 0 1.5
vni22 ni22 0 1.5
bxi22 xi22 0 v = 1.1+1e9*(i(vni22)-i(vpi22))
xci22 pi22 ni22 y y y xi22 vbi s1i22 s2i22 s3i22 s4i22 cell_in80x1_sinkideal squares=40
vpi23 pi23 0 1.5
vni23 ni23 0 1.5
bxi23 xi23 0 v = 1.1+1e9*(i(vni23)-i(vpi23))
xci23 pi23 ni23 y y y xi23 vbi s1i23 s2i23 s3i23 s4i23 cell_in80x1_sinkideal squares=40
vpi24 pi24 0 1.5
vni24 ni24 0 1.5
bxi24 xi24 0 v = 1.1+1e9*(i(vni24)-i(vpi24))
xci24 pi24 ni24 y y y xi24 vbi s1i24 s2i24 s3i24 s4i24 cell_in80x1_sinkideal squares=40
vpi25 pi25 0 1.5
vni25 ni25 0 1.5
bxi25 xi25 0 v = 1.1+1e9*(i(vni25)-i(vpi25))
xci25 pi25 ni25 y y y xi25 vbi s1i25 s2i25 s3i25 s4i25 cell_in80x1_sinkideal squares=40
vpi26 pi26 0 1.5
vni26 ni26 0 1.5
bxi26 xi26 0 v = 1.1+1e9*(i(vni26)-i(vpi26))
xci26 pi26 ni26 y y y xi26 vbi s1i26 s2i26 s3i26 s4i26 cell_in80x1_sinkideal squares=40
vpi27 pi27 0 1.5
vni27 ni27 0 1.5
bxi27 xi27 0 v = 1.1+1e9*(i(vni27)-i(vpi27))
xci27 pi27 ni27 y y y xi27 vbi s1i27 s2i27 s3i27 s4i27 cell_in80x1_sinkideal squares=40
vpi28 pi28 0 1.5
vni28 ni28 0 1.5
bxi28 xi28 0 v = 1.1+1e9*(i(vni28)-i(vpi28))
xci28 pi28 ni28 y y y xi28 vbi s1i28 s2i28 s3i28 s4i28 cell_in80x1_sinkideal squares=40
vpi29 pi29 0 1.5
vni29 ni29 0 1.5
bxi29 xi29 0 v = 1.1+1e9*(i(vni29)-i(vpi29))
xci29 pi29 ni29 y y y xi29 vbi s1i29 s2i29 s3i29 s4i29 cell_in80x1_sinkideal squares=40
vpi30 pi30 0 1.5
vni30 ni30 0 1.5
bxi30 xi30 0 v = 1.1+1e9*(i(vni30)-i(vpi30))
xci30 pi30 ni30 y y y xi30 vbi s1i30 s2i30 s3i30 s4i30 cell_in80x1_sinkideal squares=40

.control
set num_threads=1
op

* SINK PAIRS
let dif = vector(30)
let avg = vector(30)
let j = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let ia = i(vs4a$k)
  let ib = i(vs4b$k)
  let dif[j] = (ia-ib)/((ia+ib)/2)
  let avg[j] = (ia+ib)/2
  let j = j+1
end
let m = mean(dif)
let sd = sqrt(mean((dif-m)^2)*30/29)
let sone = sd/sqrt(2)*100
let iav = mean(avg)*1e6
echo "sink4 pairs: mean current_ua = $&iav sigma of one sink dI/I_pct = $&sone"

let dif = vector(30)
let avg = vector(30)
let j = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let ia = i(vs10a$k)
  let ib = i(vs10b$k)
  let dif[j] = (ia-ib)/((ia+ib)/2)
  let avg[j] = (ia+ib)/2
  let j = j+1
end
let m = mean(dif)
let sd = sqrt(mean((dif-m)^2)*30/29)
let sone = sd/sqrt(2)*100
let iav = mean(avg)*1e6
echo "sink10 pairs: mean current_ua = $&iav sigma of one sink dI/I_pct = $&sone"

* CELLS
let off = vector(30)
let j = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let off[j] = (v(xp$k)-1.1)*1000
  let j = j+1
end
let m = mean(off)
let sd = sqrt(mean((off-m)^2)*30/29)
echo "cell p: offset at X mean_mv = $&m sigma_mv = $&sd"

let off = vector(30)
let j = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let off[j] = (v(xq$k)-1.1)*1000
  let j = j+1
end
let m = mean(off)
let sd = sqrt(mean((off-m)^2)*30/29)
echo "cell q: offset at X mean_mv = $&m sigma_mv = $&sd"

let off = vector(30)
let j = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let off[j] = (v(xi$k)-1.1)*1000
  let j = j+1
end
let m = mean(off)
let sd = sqrt(mean((off-m)^2)*30/29)
echo "cell i: offset at X mean_mv = $&m sigma_mv = $&sd"

.endc
.end
