* One R_D segment over temperature, as ngspice evaluates each kit model
* The kit writes the xhigh_po body as a voltage-dependent expression, and ngspice then skips the model's tc1 and tc2.
* The high_po body is a plain resistor model, whose coefficients ngspice applies.
xxhigh a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=22.8
va a 0 1
xhigh b 0 0 sky130_fd_pr__res_high_po_0p69 l=20.7
vb b 0 1

.control
set num_threads=1
foreach t -40 27 125
  set temp = $t
  op
  let rxhigh = -1/i(va)/1000
  let rhigh = -1/i(vb)/1000
  echo "at $t C: 8 squares of res_xhigh_po_2p85 = $&rxhigh kohm, 30 squares of res_high_po_0p69 = $&rhigh kohm"
end
.endc
.end
