* one metal3 marker
.subckt one_marker A B
Rmark1 A b sky130_fd_pr__res_generic_m3 w=1 l=2
.ends one_marker
