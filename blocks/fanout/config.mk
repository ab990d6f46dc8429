# fanout block

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = fanout
export DESIGN_NICKNAME = fanout
export PLATFORM = gbhv

# structural netlist, no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)fanout.v
export SDC_FILE = $(BLOCK_DIR)fanout.sdc

# Place the core on the track grid, 10 sites and one row in from the die edge
export DIE_AREA = 0 0 86.40 85.47
export CORE_AREA = 4.80 4.07 81.60 81.40
export IO_CONSTRAINTS = $(BLOCK_DIR)io.tcl

# Keep the netlist: no timing-driven placement, no port buffers, nothing touched
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)pre_floorplan.tcl

export PLACE_DENSITY = 0.40
export OR_SEED = 1

# Give CTS the input net alone as its root. The tree is built by hand, and CTS
# stops with a crash when it walks down into the inverters.
export CTS_ARGS = -clk_nets clk
