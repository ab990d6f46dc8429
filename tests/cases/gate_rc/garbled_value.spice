* a resistor of net A with no value
.subckt garbled_value A Y VGND VPWR
X0 Y A__t1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Rw0 A A__t1 ohms
.ends garbled_value
