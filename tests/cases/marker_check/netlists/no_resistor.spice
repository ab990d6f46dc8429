* devices and wiring with no marker resistor
.subckt no_resistor CLK OUT VPWR VGND
X0 OUT CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.168 pd=1.48 as=0.168 ps=1.48 w=1.2 l=0.5
X1 OUT CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.73 as=0.063 ps=0.73 w=0.45 l=0.5
C0 OUT VGND 1.2f
Rw1 a b 12.5
Rfloat0 n 0 1e15
.ends no_resistor
