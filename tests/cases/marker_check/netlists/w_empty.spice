* marker line with w= l=0.6
.subckt w_empty VPWR
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w= l=0.6
.ends w_empty
