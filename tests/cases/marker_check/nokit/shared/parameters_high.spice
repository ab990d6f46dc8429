* high resistor parameters of a made-up kit
.param sw_sky130_fd_pr__res_generic_m3_rs = {0.05+corner_factor*0.04} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_m3_dw = {0.0+corner_factor*-6.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.6e-08,1)
