* nc_split_length, extracted by Magic
* The devices of tests/faults/split_hv_transistor.patch as Magic extracted them, with its labels named as ports.
.subckt nc_split_length A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A Y VNB sky130_fd_pr__nfet_01v8 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.25
X2 VGND A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.25
Cw0 A VGND 7.146e-17
.ends nc_split_length
