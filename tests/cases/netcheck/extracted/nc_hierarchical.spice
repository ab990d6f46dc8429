* nc_hierarchical, a correct inverter written with a subcircuit for each transistor
.subckt half D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends half
.subckt nc_hierarchical A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A VGND VNB half
.ends nc_hierarchical
