* R_D over temperature as ngspice evaluates the kit's xhigh_po model
* The kit writes the body as a voltage-dependent expression, and ngspice then skips the model's tc1 and tc2.
xr a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=22.8
va a 0 1

.control
set num_threads=1
foreach t -40 27 125
  set temp = $t
  op
  let r = -1/i(va)
  let rk = r/1000
  echo "R of 8 squares at $t C = $&rk kohm"
end
.endc
.end
