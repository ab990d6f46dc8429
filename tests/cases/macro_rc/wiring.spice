* small_cut, extracted by Magic
.subckt small_cut A Y VPWR VGND
+ VPWRQ
X0 Y A VPWRQ VPWRQ sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Rw0 VPWRQ VPWRQ__t1 12.5
Cw0 Y VGND 1e-15
.ends small_cut
