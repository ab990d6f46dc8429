* nc_no_devices_extra, extracted by Magic
.subckt nc_no_devices_extra VGND VPWR
X0 VGND VPWR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
Cw0 VGND VPWR 6.5352e-16
.ends nc_no_devices_extra
