* marker line with w=0 l=0.6
.subckt w_zero VPWR
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0 l=0.6
.ends w_zero
