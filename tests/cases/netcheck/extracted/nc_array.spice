* nc_array, extracted by Magic
.subckt nc_array VGND VPWR
X0 net_5_29_16_815 net_4_79_16_685 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
X1 VPWR net_13_91_8_545 net_13_645_8_675 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X2 net_5_29_16_815 net_4_79_16_685 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X3 VGND net_13_91_8_545 net_13_645_8_675 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
Cw0 VGND VPWR 6.5352e-16
.ends nc_array
