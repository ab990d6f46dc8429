* nc_split_rc, extracted by Magic
.subckt nc_split_rc A Y VGND VNB VPB VPWR
X0 Y__label1xt1 A__label0xt1 VPWR__label3xt0 VPB__label5xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y__label1xt0 A__label0xt0 VGND__label2xt0 VNB__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.5
X2 Y__label1xt2 A__label0xt2 VGND__label2xt1 VNB sky130_fd_pr__nfet_01v8 ad=0.06625 pd=1.03 as=0.06625 ps=1.03 w=0.25 l=0.5
Rw0 VGND__label2xn0 VGND__label2xt0 193.155
Rw1 VGND VGND__label2xn0 2.60558
Rw2 VGND VGND__label2xt1 2.60558
Rw3 Y Y__label1xt1 258.735
Rw4 Y Y__label1xt0 177.183
Rw5 Y Y__label1xt2 177.183
Rw6 VPWR VPWR__label3xt0 324.837
Rw7 A A__label0xn0 161.921
Rw8 A__label0xn0 A__label0xt1 103.148
Rw9 A__label0xn0 A__label0xt0 69.8905
Rw10 A__label0xn0 A__label0xt2 69.8905
Rw11 VPB VPB__label5xt0 563.736
Rw12 VNB VNB__label4xt0 2200
Cw0 A__label0xn0 VGND__label2xn0 1.7865e-17
.ends nc_split_rc
