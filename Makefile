# gridbuffer build
JOBS ?= $(shell nproc)
BUILD := build
GENERATOR := $(BUILD)/gen/gridbuffer
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all deps generator cells lef unit pytest netcheck roundtrip test clean

all: deps cells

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

# extracted netlists against the generator's device manifests
netcheck: cells
	@echo "== netcheck"; start=$$(date +%s); \
	  signoff extract signoff/gbhv.toml && \
	  $(PYTHON) char/netcheck.py --manifests $(BUILD)/manifest --netlists $(BUILD)/extracted \
	    $$($(GENERATOR) list) && \
	  echo "== netcheck took $$(($$(date +%s) - start)) s"

# .mag views read by Magic against the GDS
roundtrip: cells
	@echo "== roundtrip"; start=$$(date +%s); \
	  $(PYTHON) tests/roundtrip/roundtrip.py --build $(BUILD) $$($(GENERATOR) list) && \
	  echo "== roundtrip took $$(($$(date +%s) - start)) s"

test: all unit pytest netcheck roundtrip
	@echo "== signoff run signoff/gbhv.toml"; start=$$(date +%s); \
	  signoff run signoff/gbhv.toml; status=$$?; \
	  echo "== signoff took $$(($$(date +%s) - start)) s"; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
