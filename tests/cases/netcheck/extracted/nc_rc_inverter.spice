* nc_rc_inverter, extracted by Magic
.subckt nc_rc_inverter A Y VGND VNB VPB VPWR
X0 Y__label1xt1 A__label0xt1 VPWR__label3xt0 VPB__label5xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y__label1xt0 A__label0xt0 VGND__label2xt0 VNB__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
Rw0 VGND__label2xn0 VGND__label2xt0 193.155
Rw1 VGND VGND__label2xn0 2.60558
Rw2 Y Y__label1xt1 258.735
Rw3 Y Y__label1xt0 177.183
Rw4 VPWR VPWR__label3xt0 324.837
Rw5 A A__label0xn0 161.921
Rw6 A__label0xn0 A__label0xt1 103.148
Rw7 A__label0xn0 A__label0xt0 69.8905
Rw8 VPB VPB__label5xt0 563.736
Rw9 VNB VNB__label4xt0 2200
Cw0 A__label0xn0 VGND__label2xn0 1.7865e-17
Cw1 VNB VPB__label5xt0 5.9951e-16
.ends nc_rc_inverter
