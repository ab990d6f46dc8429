* gbhv__clkbuf_8, reduced for the cross-check tests; only its ports are read
.subckt gbhv__clkbuf_8 A X VGND VNB VPB VPWR
X0 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.5
X1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.3975 ps=3.53 w=1.5 l=0.5
X2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X3 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.161 pd=1.43 as=0.161 ps=1.43 w=1.15 l=0.5
Cw0 A mid 4.9e-16
.ends gbhv__clkbuf_8
