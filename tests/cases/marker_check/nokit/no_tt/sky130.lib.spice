* made-up kit with only an ss corner

.lib ss
.param corner_factor=1
.include ../shared/parameters_high.spice
.include ../shared/models.spice
.endl ss
