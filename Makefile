# gridbuffer build
JOBS ?= $(shell nproc)
BUILD := build
GENERATOR := $(BUILD)/gen/gridbuffer

.PHONY: all deps generator cells lef unit test clean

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
	cmake --build $(BUILD)/gen -j $(JOBS)

cells: generator
	$(GENERATOR) cells $(BUILD)

# refresh the committed LEF from a new build
lef: cells
	cp $(BUILD)/lef/*.lef lef/

unit: generator
	cd $(BUILD)/gen && ctest --output-on-failure -j $(JOBS)

test: all unit
	@echo "== signoff run signoff/gbhv.toml"
	@signoff run signoff/gbhv.toml; status=$$?; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
