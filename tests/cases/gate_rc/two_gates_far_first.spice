* two gates on branches of 300 and 100 ohm, far one first
.subckt two_gates_far_first A Y VGND VPWR
X0 Y A__t2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X1 Y A__t1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Rw0 A A__t2 300
Rw1 A A__t1 100
.ends two_gates_far_first
