* resistor models of a made-up kit
.param
+ tc1sky130_fd_pr__res_generic_m3 = 3.424e-3
+ m3_dw = -0.025u ; drawn to etched
+ m4_dw = -0.025u

* a local parameter of the same name that the corner must not see
.subckt decoy a b
.param sw_sky130_fd_pr__res_generic_m3_rs = 9.0
R1 a b sky130_fd_pr__res_generic_m3 w=1 l=1
.model sky130_fd_pr__res_generic_m3 r rsh = 9.0
.ends decoy

.model sky130_fd_pr__res_generic_m3 r tc1 = {tc1sky130_fd_pr__res_generic_m3} rsh = {sw_sky130_fd_pr__res_generic_m3_rs} dw = {"-sw_m3_dw/2-m3_dw/2"} tref = 30
