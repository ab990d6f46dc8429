* marker line with w=wide l=0.6
.subckt w_word VPWR
R24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=wide l=0.6
.ends w_word
