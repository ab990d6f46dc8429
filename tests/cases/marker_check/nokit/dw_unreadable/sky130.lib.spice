* made-up kit whose width correction names an undefined parameter

.lib ss
.param corner_factor=1
.include ../shared/parameters_high.spice
.include ../shared/models.spice
.endl ss

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param sw_sky130_fd_pr__res_generic_m3_rs = 0.05
.include ../shared/models.spice
.endl tt
