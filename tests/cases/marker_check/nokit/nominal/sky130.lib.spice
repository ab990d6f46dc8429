* made-up kit with a tt and an ss corner

.lib ss
.param corner_factor=1
.include ../shared/parameters_high.spice
.include ../shared/models.spice
.endl ss

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include ../shared/parameters_nom.spice
.include "../shared/models.spice"
.endl tt
