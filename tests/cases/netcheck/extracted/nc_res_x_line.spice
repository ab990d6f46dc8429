* nc_res_x_line, test case in the form signoff extract writes
.subckt nc_res_x_line A Y VPWR VGND
X0 Y A vpwrq vpwrq sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
R2 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R3 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R4 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
X5 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
Cw0 A VGND 7.146e-17
.ends nc_res_x_line
