* gm cell parts: input devices, sinks and pairs

* INPUT DEVICES

.subckt in80x1 d g s
xf1 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf2 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf3 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf4 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf5 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf6 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf7 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf8 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf9 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf10 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf11 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf12 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf13 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf14 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf15 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
xf16 d g s s sky130_fd_pr__nfet_01v8 w=5 l=1
.ends

.subckt in80x2 d g s
xf1 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf2 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf3 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf4 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf5 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf6 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf7 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
xf8 d g s s sky130_fd_pr__nfet_01v8 w=10 l=2
.ends

.subckt in40x2 d g s
xf1 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf2 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf3 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf4 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf5 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf6 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf7 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
xf8 d g s s sky130_fd_pr__nfet_01v8 w=5 l=2
.ends

.subckt in160x05 d g s
xf1 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf2 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf3 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf4 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf5 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf6 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf7 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf8 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf9 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf10 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf11 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf12 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf13 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf14 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf15 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf16 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf17 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf18 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf19 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf20 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf21 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf22 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf23 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf24 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf25 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf26 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf27 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf28 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf29 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf30 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf31 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
xf32 d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends

* SINKS
* Units in series share one gate, so the stack acts as one device of the summed length.
* sinkideal is a 1 uA/V transconductor on its gate voltage, for offset runs without sink mismatch.

* sink4: 2 x w=3.45 in parallel, 2 x l=18.5 in series, W/L = 6.9/37.0, 255.3 um2
.subckt sink4 d g s
xf1_1 d g m1_1 s sky130_fd_pr__nfet_01v8 w=3.45 l=18.5
xf1_2 m1_1 g s s sky130_fd_pr__nfet_01v8 w=3.45 l=18.5
xf2_1 d g m2_1 s sky130_fd_pr__nfet_01v8 w=3.45 l=18.5
xf2_2 m2_1 g s s sky130_fd_pr__nfet_01v8 w=3.45 l=18.5
.ends

* sink8: 4 x w=5 in parallel, 2 x l=14 in series, W/L = 20/28, 560 um2
.subckt sink8 d g s
xf1_1 d g m1_1 s sky130_fd_pr__nfet_01v8 w=5 l=14
xf1_2 m1_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=14
xf2_1 d g m2_1 s sky130_fd_pr__nfet_01v8 w=5 l=14
xf2_2 m2_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=14
xf3_1 d g m3_1 s sky130_fd_pr__nfet_01v8 w=5 l=14
xf3_2 m3_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=14
xf4_1 d g m4_1 s sky130_fd_pr__nfet_01v8 w=5 l=14
xf4_2 m4_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=14
.ends

* sink10: 7 x w=5 in parallel, 2 x l=15.5 in series, W/L = 35/31.0, 1085 um2
.subckt sink10 d g s
xf1_1 d g m1_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf1_2 m1_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf2_1 d g m2_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf2_2 m2_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf3_1 d g m3_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf3_2 m3_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf4_1 d g m4_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf4_2 m4_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf5_1 d g m5_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf5_2 m5_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf6_1 d g m6_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf6_2 m6_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf7_1 d g m7_1 s sky130_fd_pr__nfet_01v8 w=5 l=15.5
xf7_2 m7_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15.5
.ends

* sink12: 10 x w=5 in parallel, 2 x l=15 in series, W/L = 50/30, 1500 um2
.subckt sink12 d g s
xf1_1 d g m1_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf1_2 m1_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf2_1 d g m2_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf2_2 m2_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf3_1 d g m3_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf3_2 m3_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf4_1 d g m4_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf4_2 m4_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf5_1 d g m5_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf5_2 m5_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf6_1 d g m6_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf6_2 m6_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf7_1 d g m7_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf7_2 m7_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf8_1 d g m8_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf8_2 m8_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf9_1 d g m9_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf9_2 m9_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf10_1 d g m10_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf10_2 m10_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
.ends

* sink14: 14 x w=5 in parallel, 2 x l=15 in series, W/L = 70/30, 2100 um2
.subckt sink14 d g s
xf1_1 d g m1_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf1_2 m1_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf2_1 d g m2_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf2_2 m2_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf3_1 d g m3_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf3_2 m3_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf4_1 d g m4_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf4_2 m4_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf5_1 d g m5_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf5_2 m5_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf6_1 d g m6_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf6_2 m6_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf7_1 d g m7_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf7_2 m7_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf8_1 d g m8_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf8_2 m8_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf9_1 d g m9_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf9_2 m9_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf10_1 d g m10_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf10_2 m10_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf11_1 d g m11_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf11_2 m11_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf12_1 d g m12_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf12_2 m12_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf13_1 d g m13_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf13_2 m13_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
xf14_1 d g m14_1 s sky130_fd_pr__nfet_01v8 w=5 l=15
xf14_2 m14_1 g s s sky130_fd_pr__nfet_01v8 w=5 l=15
.ends

* PAIRS
* One degenerated pair with its own sinks. The sink gates come in on vbn, the sources go out on sa and sb.

.subckt pair_in80x1_sink4 p n yp yn vbn sa sb squares=40
xin1 p yp sa in80x1
xin2 n yn sb in80x1
xrd sa sb 0 sky130_fd_pr__res_xhigh_po_2p85 l={squares*2.85}
xsk1 sa vbn 0 sink4
xsk2 sb vbn 0 sink4
.ends

.subckt pair_in80x1_sink10 p n yp yn vbn sa sb squares=40
xin1 p yp sa in80x1
xin2 n yn sb in80x1
xrd sa sb 0 sky130_fd_pr__res_xhigh_po_2p85 l={squares*2.85}
xsk1 sa vbn 0 sink10
xsk2 sb vbn 0 sink10
.ends

.subckt pair_in40x2_sink4 p n yp yn vbn sa sb squares=40
xin1 p yp sa in40x2
xin2 n yn sb in40x2
xrd sa sb 0 sky130_fd_pr__res_xhigh_po_2p85 l={squares*2.85}
xsk1 sa vbn 0 sink4
xsk2 sb vbn 0 sink4
.ends
