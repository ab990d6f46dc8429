* nc_split_rc_underscore, extracted by Magic
* Two inverters in a chain. The internal nets end in an underscore, and the pieces of every net carry its name.
.subckt nc_split_rc_underscore A Y VGND VPWR
X0 mid_ A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
X1 mid___a_12_34t0 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X2 Y mid___a_12_34t1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.5
X3 Y__a_20_34t0 mid___a_12_34t2 VGND__a_0_0t0 VGND sky130_fd_pr__nfet_01v8 ad=0.06625 pd=1.03 as=0.06625 ps=1.03 w=0.25 l=0.5
X4 Y mid_ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
Rw0 mid_ mid___a_12_34t0 120.5
Rw1 mid_ mid___a_12_34t1 80.25
Rw2 mid_ mid___a_12_34t2 80.25
Rw3 Y Y__a_20_34t0 60.1
Rw4 VGND VGND__a_0_0t0 2.6
Cw0 mid_ VGND 1.2e-16
.ends nc_split_rc_underscore
