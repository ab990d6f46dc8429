* made-up kit whose tt corner closes a subcircuit it never opened

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.ends decoy
.include ../shared/parameters_nom.spice
.include ../shared/models.spice
.endl tt
