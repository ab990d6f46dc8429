* gbhv__clkfan_16: clock fan-out of 16 outputs, written by hand as root, branch and tile
* The root and branch buffers run from the quiet supply VPWRQ, which joins VPWR through four
* metal3 resistors beside the VPWR pin. The final drivers run from VPWR. VGND is shared.

.include "gbhv__clkbuf_8.spice"
.include "gbhv__clkbuf_16.spice"

* branch: a mirrored pair of clkbuf_8 with joined inputs and outputs, on the quiet supply
.subckt gbhv__clkfan_16_branch IN OUT VGND VPWRQ
Xlow IN OUT VGND VGND VPWRQ VPWRQ gbhv__clkbuf_8
Xhigh IN OUT VGND VGND VPWRQ VPWRQ gbhv__clkbuf_8
.ends gbhv__clkfan_16_branch

* tile: a branch driving four final clkbuf_16, outputs bottom left, bottom right, top left,
* top right
.subckt gbhv__clkfan_16_tile IN OUT0 OUT1 OUT2 OUT3 VGND VPWR VPWRQ
Xbranch IN mid VGND VPWRQ gbhv__clkfan_16_branch
Xf0 mid OUT0 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xf1 mid OUT1 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xf2 mid OUT2 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xf3 mid OUT3 VGND VGND VPWR VPWR gbhv__clkbuf_16
.ends gbhv__clkfan_16_tile

* root: the input clkbuf_8 on the quiet supply, and the antenna diode on CLK, an N+
* diffusion 1.2 x 0.75 um in the substrate
.subckt gbhv__clkfan_16_root CLK TRUNK VGND VPWRQ
Xin CLK TRUNK VGND VGND VPWRQ VPWRQ gbhv__clkbuf_8
XD0 VGND CLK sky130_fd_pr__diode_pw2nd_11v0 area=0.9 perim=3.9
.ends gbhv__clkfan_16_root

* the macro: the root drives the four tiles' branches through the trunk, and the supplies
* meet in four metal3 straps 0.5 um wide under resistor markers 0.6 um long
.subckt gbhv__clkfan_16 CLK CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] CLKOUT[4] CLKOUT[5]
+ CLKOUT[6] CLKOUT[7] CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] CLKOUT[12] CLKOUT[13]
+ CLKOUT[14] CLKOUT[15] VPWR VGND
Xroot CLK trunk VGND VPWRQ gbhv__clkfan_16_root
Xt0 trunk CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt1 trunk CLKOUT[4] CLKOUT[5] CLKOUT[6] CLKOUT[7] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt2 trunk CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt3 trunk CLKOUT[12] CLKOUT[13] CLKOUT[14] CLKOUT[15] VGND VPWR VPWRQ gbhv__clkfan_16_tile
R1 VPWR VPWRQ sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R2 VPWR VPWRQ sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R3 VPWR VPWRQ sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
R4 VPWR VPWRQ sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
.ends gbhv__clkfan_16
