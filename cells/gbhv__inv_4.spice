* gbhv__inv_4: thick-oxide inverter, four fingers each
.subckt gbhv__inv_4 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=4
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=4
.ends gbhv__inv_4
