* nc_upper_case, extracted by Magic
.subckt nc_upper_case A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB SKY130_FD_PR__PFET_G5V0D10V5 AD=0.3975 PD=3.53 AS=0.3975 PS=3.53 W=1.5 L=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
Cw0 A VGND 7.146e-17
Cw1 A Y 8.127e-17
Cw2 VNB VPB 5.9951e-16
.ends nc_upper_case
