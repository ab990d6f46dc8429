* made-up kit whose sheet resistance calls an unknown function

.lib ss
.param corner_factor=1
.include ../shared/parameters_high.spice
.include ../shared/models.spice
.endl ss

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param sw_sky130_fd_pr__res_generic_m3_rs = {lognormal(0.05,0.1)}
.param sw_m3_dw = 0
.include ../shared/models.spice
.endl tt
