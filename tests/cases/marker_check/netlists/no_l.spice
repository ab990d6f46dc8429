* marker line without its length
.subckt no_l VPWR
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5
.ends no_l
