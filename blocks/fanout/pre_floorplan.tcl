# fanout floorplan set-up

# Keep every signal net and instance, because timing-driven placement removes
# buffers and the repair steps resize cells and buffer long nets
set_dont_touch [get_nets *]

# Connect the supplies first, because global_connect skips dont-touch instances
source $::env(PLATFORM_DIR)/supplies.tcl
set_dont_touch [get_cells *]
