* four metal3 straps of four sizes, each 1.2 squares long, among devices and wiring
.subckt strap_sizes CLK OUT VPWR VGND
X0 OUT CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.168 pd=1.48 as=0.168 ps=1.48 w=1.2 l=0.5
X1 OUT CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.73 as=0.063 ps=0.73 w=0.45 l=0.5
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
C0 OUT VGND 1.2f
Rw1 a b 12.5
R127 vpwr VPWRQ SKY130_FD_PR__RES_GENERIC_M3 W=0.6 L=0.72
Rfloat0 n 0 1e15
R302 Vpwr VpwrQ sky130_fd_pr__res_generic_m3 w = 0.4 l = 0.48
* the last strap is written over two lines
R457 VPWR vpwrq sky130_fd_pr__res_generic_m3
+ w=1.0 l=1.2
C1 CLK VGND 0.8f
.ends strap_sizes
