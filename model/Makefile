MODEL   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT    := $(abspath $(MODEL)/..)
BUILD   := $(ROOT)/build/model
RUNNER  := $(BUILD)/coifa_model_run
SOURCES := $(MODEL)/coifa_model.sv $(ROOT)/rtl/coifa_ctrl.sv
PYTHON  ?= python3

VERILATOR ?= verilator

.PHONY: all lint check clean

all: $(RUNNER)

# the controller has no timescale of its own, so it takes the model's 1 ns / 1 ps
$(RUNNER): $(SOURCES) $(MODEL)/coifa_model_run.cpp $(MODEL)/Makefile
	rm -rf $(BUILD)/obj_dir $@
	mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --timescale 1ns/1ps --top-module coifa_model \
	    -Mdir $(BUILD)/obj_dir -o $@ $(SOURCES) $(MODEL)/coifa_model_run.cpp >$(BUILD)/verilator.log 2>&1 \
	    || { cat $(BUILD)/verilator.log; exit 1; }
	@if grep -q -e '-march=native' $(BUILD)/verilator.log; then rm -f $@; echo "runner built with -march=native" >&2; exit 1; fi

lint:
	$(VERILATOR) --lint-only -Wall --timescale 1ns/1ps --top-module coifa_model $(SOURCES)

check: $(RUNNER)
	cd $(ROOT) && $(PYTHON) -m unittest tests.test_model_run

clean:
	rm -rf $(BUILD)
