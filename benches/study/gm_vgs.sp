* input device VGS at the bottom of the window
* Each input candidate has its body on its source and is fed by an ideal sink,
* so 0.8 V minus VGS is the drain voltage left to a real sink.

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

* BENCH
vload p 0 1.5
vgate g 0 0.8
vcur cur 0 5u
xa p g sa in80x1
xb p g sb in40x2
xc p g sc in160x05
ga sa 0 cur 0 1
gb sb 0 cur 0 1
gc sc 0 cur 0 1

.control
set num_threads=1
foreach i 1.8u 5u 10u
  alter vcur dc = $i
  op
  echo "vgs_in80x1_$i = $&v(g)-$&v(sa)"
  let vgs_a = v(g)-v(sa)
  let vgs_b = v(g)-v(sb)
  let vgs_c = v(g)-v(sc)
  echo "current $i: vgs 80/1 = $&vgs_a  vgs 40/2 = $&vgs_b  vgs 160/0.5 = $&vgs_c"
end
.endc
.end
