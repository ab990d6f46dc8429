* small, extracted by Magic
.subckt small A Y VPWR VGND
X0 Y A vpwrq vpwrq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
R3 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R7 vpwrq VPWR sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
Rfloat0 net_1 0 1e15
.ends small
