# gbhv platform for OpenROAD-flow-scripts
#
# The Makefile copies this folder to build/platform/gbhv and adds the files of
# the build there (lef/, lib/, gds/), so PLATFORM_DIR must point at that copy.

export PROCESS = 130

# technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/gbhv.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/gbhv_merged.lef
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/gbhv__*.gds)) $(ADDITIONAL_GDS)

# corners, typical unless CORNER is set
export CORNER ?= TT
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/gbhv__tt_025C_3v30.lib
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/gbhv__ss_100C_3v00.lib
export FF_LIB_FILES = $(PLATFORM_DIR)/lib/gbhv__ff_n40C_3v60.lib
export LIB_FILES = $($(CORNER)_LIB_FILES) $(ADDITIONAL_LIBS)

# Keep the physical cells out of synthesis and repair
export DONT_USE_CELLS += gbhv__tap_2 gbhv__fill_1

# synthesis, for blocks that start from RTL
export MIN_BUF_CELL_AND_PORTS = gbhv__clkbuf_8 A X
export ABC_DRIVER_CELL = gbhv__inv_1
export ABC_LOAD_IN_FF = 5

# resizer settings for every stage
export PLATFORM_TCL ?= $(PLATFORM_DIR)/platform.tcl

# Skip tie fan-out repair, because the library has no tie cell yet
export SKIP_REPAIR_TIE_FANOUT ?= 1

# floorplan
export PLACE_SITE = gbhv
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = gbhv__tap_2
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# placement
export PLACE_DENSITY ?= 0.50

# routing
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met2
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export FILL_CELLS ?= gbhv__fill_1

# supplies
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

# final GDS
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/gbhv.lyt
