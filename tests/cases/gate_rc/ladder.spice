* two resistors in series to one gate, 1 fF of wiring between them
.subckt ladder A Y VGND VPWR
X0 Y A__t1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Rw0 A A__n1 100
Rw1 A__n1 A__t1 200
Rw2 Y Y__t1 50
Cw0 A__n1 VGND 1e-15
Cw1 A__t1 Y 0.5f
Cw2 A__n1 A__t1 0.1f
.ends ladder
