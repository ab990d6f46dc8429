* nc_split_five, extracted by Magic
.subckt nc_split_five A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0398 pd=0.83 as=0.0398 ps=0.83 w=0.15 l=0.5
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0398 pd=0.83 as=0.0398 ps=0.83 w=0.15 l=0.5
X3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0398 pd=0.83 as=0.0398 ps=0.83 w=0.15 l=0.5
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0398 pd=0.83 as=0.0398 ps=0.83 w=0.15 l=0.5
X5 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0398 pd=0.83 as=0.0398 ps=0.83 w=0.15 l=0.5
Cw0 A VGND 7.146e-17
Cw1 A Y 8.127e-17
Cw2 VNB VPB 5.9951e-16
.ends nc_split_five
