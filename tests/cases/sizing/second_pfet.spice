* gbhv__clkbuf_8: a second pFET line on gate A, which the runner must not read over the first
.subckt gbhv__clkbuf_8 A X VGND VNB VPB VPWR
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=4
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=4
XMP9 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 m=4
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=8
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.15 l=0.5 m=8
.ends gbhv__clkbuf_8
