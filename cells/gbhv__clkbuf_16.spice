* gbhv__clkbuf_16: thick-oxide clock buffer, two inverting stages
.subckt gbhv__clkbuf_16 A X VGND VNB VPB VPWR
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.635 l=0.5 m=8
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.18 l=0.5 m=8
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5 m=16
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 m=16
.ends gbhv__clkbuf_16
