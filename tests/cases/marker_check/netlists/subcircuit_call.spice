* marker model called as a subcircuit
.subckt subcircuit_call VPWR
X24 VPWR vpwrq sky130_fd_pr__res_generic_m3 w=0.5 l=0.6
.ends subcircuit_call
