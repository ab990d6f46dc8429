# gridbuffer build
JOBS ?= $(shell nproc)
BUILD := build
GENERATOR := $(BUILD)/gen/gridbuffer
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all deps generator cells lef unit pytest extract netcheck char liberty verilog views \
  roundtrip crosscheck test clean

CORNERS := tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60
TYPICAL := tt_025C_3v30
LIBRARY_CELLS = $$($(GENERATOR) list | tr ' ' '\n' | grep -vx gbhv__abut_array)

all: deps cells char liberty verilog

# install missing packages, the same script that CI runs
deps:
	sh scripts/install.sh

# A copied or moved checkout starts its CMake build afresh
generator:
	@if [ -f $(BUILD)/gen/CMakeCache.txt ] && \
	  ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/gen/CMakeCache.txt; then \
	  echo "removing a CMake build made for another folder"; rm -rf $(BUILD)/gen; fi
	cmake -S . -B $(BUILD)/gen -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/gen -j $(JOBS) --target gridbuffer

cells: generator
	$(GENERATOR) cells $(BUILD)

# refresh the committed LEF from a new build
lef: cells
	cp $(BUILD)/lef/*.lef lef/

unit: generator
	cmake --build $(BUILD)/gen -j $(JOBS)
	cd $(BUILD)/gen && ctest --output-on-failure -j $(JOBS)

# tests of the project's own checks and measurements
pytest: cells
	@echo "== pytest"; start=$$(date +%s); \
	  $(PYTHON) -m pytest -q -p no:cacheprovider tests/char tests/roundtrip tests/sizing && \
	  echo "== pytest took $$(($$(date +%s) - start)) s"

extract: cells
	@echo "== extract"; start=$$(date +%s); \
	  signoff extract signoff/gbhv.toml && \
	  echo "== extract took $$(($$(date +%s) - start)) s"

# extracted netlists against the generator's device manifests
netcheck: extract
	@echo "== netcheck"; start=$$(date +%s); \
	  $(PYTHON) char/netcheck.py --manifests $(BUILD)/manifest --netlists $(BUILD)/extracted \
	    $$($(GENERATOR) list) && \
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

# characterisation against hand calculations and a plain transient
crosscheck:
	@echo "== crosscheck"; start=$$(date +%s); \
	  $(PYTHON) char/crosscheck.py --build $(BUILD) && \
	  echo "== crosscheck took $$(($$(date +%s) - start)) s"

# refresh the committed Liberty and Verilog from a new characterisation
views: char liberty verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# .mag views read by Magic against the GDS
roundtrip: cells
	@echo "== roundtrip"; start=$$(date +%s); \
	  $(PYTHON) tests/roundtrip/roundtrip.py --build $(BUILD) $$($(GENERATOR) list) && \
	  echo "== roundtrip took $$(($$(date +%s) - start)) s"

test: all unit pytest roundtrip crosscheck
	@echo "== signoff run signoff/gbhv.toml"; start=$$(date +%s); \
	  signoff run signoff/gbhv.toml; status=$$?; \
	  echo "== signoff took $$(($$(date +%s) - start)) s"; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
