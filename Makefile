# gridbuffer build
JOBS ?= $(shell nproc)
BUILD := build
GENERATOR := $(BUILD)/gen/gridbuffer
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all deps generator cells macro macro-extract markers lef unit pytest \
  extract netcheck char liberty verilog views roundtrip platform block blockcheck picture \
  macro-picture wiring skew-dcd test clean

CORNERS := tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60
TYPICAL := tt_025C_3v30
LIBRARY_CELLS = $$($(GENERATOR) list | tr ' ' '\n' | grep -vx gbhv__abut_array)
PLATFORM_BUILD := $(BUILD)/platform/gbhv
BLOCK_BUILD := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_BUILD)/results/gbhv/fanout/base
MACRO := gbhv__clkfan_16
MACRO_OUTPUTS := 16
MACRO_VIEWS := $(MACRO) $(MACRO)_halo $(MACRO)_cut
MACRO_BUILD := $(BUILD)/macro

all: deps cells char liberty verilog block

# install missing packages, the same script that CI runs
deps:
	sh scripts/install.sh

# Keep the compiler cache in the build folder with paths relative to the checkout, so a copy
# of the project (each planted fault builds one) compiles only what its patch changed
export CCACHE_DIR := $(abspath $(BUILD))/ccache
export CCACHE_BASEDIR := $(CURDIR)

# A copied or moved checkout starts its CMake build afresh
generator:
	@if [ -f $(BUILD)/gen/CMakeCache.txt ] && \
	  ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/gen/CMakeCache.txt; then \
	  echo "removing a CMake build made for another folder"; rm -rf $(BUILD)/gen; fi
	cmake -S . -B $(BUILD)/gen -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
	cmake --build $(BUILD)/gen -j $(JOBS) --target gridbuffer

cells: generator
	$(GENERATOR) cells $(BUILD)

# the macro, its halo test cell and its cut view without the metal3 resistor bodies
macro: generator
	$(GENERATOR) macro $(BUILD) --outputs $(MACRO_OUTPUTS)

# The macro's netlist with wiring resistance. Magic's resistance extraction stops with a
# segmentation fault on the metal3 resistors, so the cut view's wiring is extracted and the
# resistors of the C-only extraction of the whole layout are put back.
macro-extract: macro
	@echo "== macro-extract"; start=$$(date +%s); \
	  signoff extract --out $(MACRO_BUILD)/signoff_cut --to $(MACRO_BUILD)/cut char/macro/cut.toml && \
	  signoff extract --out $(MACRO_BUILD)/signoff_c --to $(MACRO_BUILD)/c_only char/macro/c_only.toml && \
	  $(PYTHON) char/macro_rc.py --wiring $(MACRO_BUILD)/cut/$(MACRO)_cut.spice \
	    --devices $(MACRO_BUILD)/c_only/$(MACRO).spice --manifest $(BUILD)/manifest/$(MACRO).json \
	    --name $(MACRO) --out $(MACRO_BUILD)/$(MACRO).spice && \
	  echo "== macro-extract took $$(($$(date +%s) - start)) s"

# each metal3 resistor of the macro's netlist against the kit's sheet resistance
markers: macro-extract
	$(PYTHON) char/marker_check.py $(MACRO_BUILD)/$(MACRO).spice --expect 4

# the tables of doc/skew_dcd.rst, from the last signoff run of signoff/clkfan.toml
skew-dcd:
	$(PYTHON) benches/skew_dcd_report.py

# refresh the committed LEF from a new build
lef: cells macro
	cp $(BUILD)/lef/*.lef lef/

unit: generator
	cmake --build $(BUILD)/gen -j $(JOBS)
	cd $(BUILD)/gen && ctest --output-on-failure -j $(JOBS)

# tests of the project's own checks and measurements
pytest: cells
	@echo "== pytest"; start=$$(date +%s); \
	  $(PYTHON) -m pytest -q -p no:cacheprovider tests/char tests/roundtrip tests/sizing tests/blocks tests/benches && \
	  echo "== pytest took $$(($$(date +%s) - start)) s"

extract: cells
	@echo "== extract"; start=$$(date +%s); \
	  signoff extract signoff/gbhv.toml && \
	  echo "== extract took $$(($$(date +%s) - start)) s"

# extracted netlists against the generator's device manifests, the macro's resistors included
netcheck: extract macro-extract
	@echo "== netcheck"; start=$$(date +%s); \
	  $(PYTHON) char/netcheck.py --manifests $(BUILD)/manifest --netlists $(BUILD)/extracted \
	    $$($(GENERATOR) list) && \
	  $(PYTHON) char/netcheck.py --manifests $(BUILD)/manifest --netlists $(MACRO_BUILD) $(MACRO) && \
	  echo "== netcheck took $$(($$(date +%s) - start)) s"

# every library cell at every corner, on the extracted netlists that netcheck passed
char: netcheck
	@echo "== characterisation"; start=$$(date +%s); \
	  $(PYTHON) char/characterise.py --netlists $(BUILD)/extracted --lef $(BUILD)/lef \
	    --out $(BUILD)/char $(LIBRARY_CELLS) && \
	  echo "== characterisation took $$(($$(date +%s) - start)) s"

# Liberty and Verilog from the results already in build/char
liberty:
	$(PYTHON) char/liberty.py --results $(BUILD)/char --out $(BUILD)/lib \
	  $(foreach corner,$(CORNERS),--corner $(corner)) $(LIBRARY_CELLS)

verilog:
	$(PYTHON) char/verilog.py --liberty $(BUILD)/lib/gbhv__$(TYPICAL).lib --out $(BUILD)/verilog

# the flow's platform, with the kit's technology LEF and the views just built
platform:
	sh platform/assemble.sh $(BUILD) $(PLATFORM_BUILD) $(LIBRARY_CELLS)

# the block fanout, placed and routed by the flow in $(FLOW_HOME)
block: platform
	@echo "== block"; start=$$(date +%s); \
	  rm -rf $(BLOCK_BUILD) && mkdir -p $(BLOCK_BUILD) && \
	  env -u MAKEFLAGS -u MFLAGS $(MAKE) -C $(BLOCK_BUILD) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/blocks/fanout/config.mk PLATFORM_DIR=$(CURDIR)/$(PLATFORM_BUILD) \
	    WORK_HOME=$(CURDIR)/$(BLOCK_BUILD) NUM_CORES=$(JOBS) > $(BLOCK_BUILD)/flow.txt 2>&1 || \
	    { tail -40 $(BLOCK_BUILD)/flow.txt; exit 1; }; \
	  echo "== block took $$(($$(date +%s) - start)) s"

# the routed instances against the netlist, and the taps against the tap policy
blockcheck:
	@echo "== blockcheck"; start=$$(date +%s); \
	  $(PYTHON) blocks/check_block.py --netlist blocks/fanout/fanout.v --def $(BLOCK_RESULTS)/6_final.def \
	    --lef $(PLATFORM_BUILD)/lef/gbhv_merged.lef --tap gbhv__tap_2 --fill gbhv__fill_1 && \
	  echo "== blockcheck took $$(($$(date +%s) - start)) s"

# refresh the pictures of the routed block and of the macro in doc/
picture:
	klayout -zz -rd gds=$(BLOCK_RESULTS)/6_final.gds -rd out=doc/fanout.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r scripts/layout_picture.py

macro-picture: macro
	klayout -zz -rd gds=$(BUILD)/gds/$(MACRO).gds -rd out=doc/clkfan_16.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r scripts/layout_picture.py

# refresh the committed Liberty and Verilog from a new characterisation
views: char liberty verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# the wiring study of doc/characterisation.rst: each logic cell's rc netlist against its C-only
# one at the middle table point, and what the resistance of gbhv__inv_4's gate net adds
WIRING := $(BUILD)/wiring
WIRING_CELLS := gbhv__inv_1 gbhv__inv_4 gbhv__clkbuf_8 gbhv__clkbuf_16
MIDDLE := $(PYTHON) char/characterise.py --cells-file char/middle.toml --corner $(TYPICAL) \
  --lef $(BUILD)/lef
wiring: extract
	rm -rf $(WIRING)
	signoff extract --out $(WIRING)/signoff --to $(WIRING)/extracted_c char/c_only.toml
	$(MIDDLE) --netlists $(WIRING)/extracted_c --out $(WIRING)/c $(WIRING_CELLS)
	$(MIDDLE) --netlists $(BUILD)/extracted --out $(WIRING)/rc $(WIRING_CELLS)
	$(PYTHON) char/wiring.py --reference $(WIRING)/c --rc $(WIRING)/rc --corner $(TYPICAL) \
	  $(WIRING_CELLS)
	$(PYTHON) char/gate_rc.py merge $(BUILD)/extracted/gbhv__inv_4.spice A \
	  --out $(WIRING)/extracted_gate/gbhv__inv_4.spice
	$(MIDDLE) --netlists $(WIRING)/extracted_gate --out $(WIRING)/gate gbhv__inv_4
	$(PYTHON) char/wiring.py --reference $(WIRING)/gate --rc $(WIRING)/rc --corner $(TYPICAL) \
	  gbhv__inv_4
	$(PYTHON) char/gate_rc.py elmore $(BUILD)/extracted/gbhv__inv_4.spice A \
	  --pin-cap-from $(WIRING)/rc/$(TYPICAL)/gbhv__inv_4/result.json

# .mag views read by Magic against the GDS
roundtrip: cells macro
	@echo "== roundtrip"; start=$$(date +%s); \
	  $(PYTHON) tests/roundtrip/roundtrip.py --build $(BUILD) $$($(GENERATOR) list) $(MACRO_VIEWS) && \
	  echo "== roundtrip took $$(($$(date +%s) - start)) s"

test: all unit pytest roundtrip blockcheck markers
	@echo "== signoff run signoff/gbhv.toml"; start=$$(date +%s); \
	  signoff run signoff/gbhv.toml; library=$$?; \
	  echo "== signoff gbhv took $$(($$(date +%s) - start)) s"; \
	  echo "== signoff run signoff/clkfan.toml"; start=$$(date +%s); \
	  signoff run signoff/clkfan.toml; macro=$$?; \
	  echo "== signoff clkfan took $$(($$(date +%s) - start)) s"; \
	  echo "== signoff/pending"; cat signoff/pending; \
	  [ $$library -eq 0 ] && [ $$macro -eq 0 ]

clean:
	rm -rf $(BUILD)
