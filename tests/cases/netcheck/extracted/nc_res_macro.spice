* nc_res_macro, test case in the form signoff extract writes
.subckt nc_res_macro CLK CLKOUT[0] CLKOUT[1] VPWR VGND
X0 xt0_mid CLK vpwrq vpwrq sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.5
X1 xt0_mid CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
R2 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
X3 CLKOUT[0] xt0_mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.168 pd=1.48 as=0.168 ps=1.48 w=1.2 l=0.5
X4 VGND xt0_mid CLKOUT[0] VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.73 as=0.063 ps=0.73 w=0.45 l=0.5
R5 vpwr VPWRQ SKY130_FD_PR__RES_GENERIC_M3 W=0.5 L=0.6
X6 CLKOUT[1] xt0_mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.168 pd=1.48 as=0.168 ps=1.48 w=1.2 l=0.5
X7 VGND xt0_mid CLKOUT[1] VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.73 as=0.063 ps=0.73 w=0.45 l=0.5
R8 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R9 Vpwr VpwrQ sky130_fd_pr__res_generic_m3 w = 0.5 l = 0.6
Cw0 CLK VGND 1.5322e-15
Cw1 CLK net_5_33_37_18_m3 1.352e-17
Cw2 CLKOUT[0] CLKOUT[1] 3.51404e-15
Cw3 CLKOUT[0] VPWR 4.82996e-15
Cw4 VPWR vpwrq 2.8766e-16
Rfloat0 net_5_33_37_18_m3 0 1e15
Rfloat1 net_5_33_37_98_m3 0 1e15
.ends nc_res_macro
