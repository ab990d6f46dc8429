* marker line with w=0.5 l=-0.6
.subckt l_negative VPWR
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=-0.6
.ends l_negative
