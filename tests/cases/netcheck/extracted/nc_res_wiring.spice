* nc_res_wiring, test case in the form signoff extract writes
.subckt nc_res_wiring A Y VGND VPWR
X0 Y__label1xt1 A__label0xt1 vpwrq__3 vpwrq__3 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y__label1xt0 A__label0xt0 VGND__label2xt0 VGND__label2xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
R2 VPWR__label3xt0 vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R3 vpwrq vpwrq__3 146.9
Rw0 VGND VGND__label2xt0 193.155
Rw1 Y Y__label1xt1 258.735
Rw2 Y Y__label1xt0 177.183
Rw3 VPWR VPWR__label3xt0 2.60558
Rw4 A A__label0xt1 103.148
Rw5 A A__label0xt0 69.8905
Cw0 A VGND 1.7865e-17
Rfloat0 net_5_33_37_18_m3 0 1e15
.ends nc_res_wiring
