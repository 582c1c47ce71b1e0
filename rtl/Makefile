RTL     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD   := $(abspath $(RTL)/../build/rtl)
SOURCES := $(RTL)/coifa_ctrl.sv
WRAPPER := $(RTL)/coifa_ctrl_cosim.sv
LIBRARY := $(BUILD)/coifa_ctrl_cosim.so
MODEL   := $(abspath $(RTL)/../model/coifa_model.sv)
BENCH   := $(RTL)/coifa_ctrl_bench.sv
BENCH_BINARY := $(BUILD)/bench/coifa_ctrl_bench

NGSPICE   ?= ngspice
VERILATOR ?= verilator
YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp
RESET_TEST := $(BUILD)/coifa_ctrl_reset.vvp

.PHONY: all cosim lint synth bench reset clean

all: lint synth cosim

cosim: $(LIBRARY)

# the wrapper is copied to a .v name because vlnggen names the library after its first .v argument.
# vlnggen exits with status 0 when Verilator fails, which is why the library itself is checked.
$(LIBRARY): $(WRAPPER) $(SOURCES) $(RTL)/Makefile
	rm -rf $(BUILD)/coifa_ctrl_cosim_obj_dir $@
	mkdir -p $(BUILD)
	cp $(WRAPPER) $(BUILD)/coifa_ctrl_cosim.v
	cd $(BUILD) && $(NGSPICE) vlnggen coifa_ctrl_cosim.v $(SOURCES) </dev/null >vlnggen.log 2>&1 || true
	@if [ ! -f $@ ] || grep -q -e '-march=native' $(BUILD)/vlnggen.log; then \
	    cat $(BUILD)/vlnggen.log; rm -f $@; echo "cosim build failed" >&2; exit 1; fi

lint:
	$(VERILATOR) --lint-only -Wall --top-module coifa_ctrl_cosim $(WRAPPER) $(SOURCES)

# the bench prints a line for each missed case and ends with failures = N
# extra plusargs go in BENCH_ARGS, such as +record=FOLDER for the sweep's records
bench: $(BENCH_BINARY)
	$(BENCH_BINARY) $(BENCH_ARGS)

$(BENCH_BINARY): $(BENCH) $(MODEL) $(SOURCES) $(RTL)/Makefile
	rm -rf $(BUILD)/bench
	mkdir -p $(BUILD)/bench
	$(VERILATOR) --binary --timing -j 2 -Wall --timescale 1ns/1ps --top-module coifa_ctrl_bench \
	    -Mdir $(BUILD)/bench/obj_dir -o $@ $(BENCH) $(MODEL) $(SOURCES) >$(BUILD)/bench/verilator.log 2>&1 \
	    || { cat $(BUILD)/bench/verilator.log; exit 1; }
	@if grep -q -e '-march=native' $(BUILD)/bench/verilator.log; then rm -f $@; echo "bench built with -march=native" >&2; exit 1; fi

# abc can hang with a long TMPDIR
synth:
	mkdir -p $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp $(YOSYS) -q -l synth.log -p \
	    'read_slang $(SOURCES); synth -top coifa_ctrl; check -assert; select -assert-none t:*dlatch* t:*DLATCH*; stat' \
	    </dev/null

# the count of unknown outputs is the result, and the test exits non-zero only when its sequence breaks off
reset: $(RESET_TEST)
	$(VVP) -n $(RESET_TEST)

$(RESET_TEST): $(RTL)/coifa_ctrl_reset.sv $(SOURCES) $(RTL)/Makefile
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(RTL)/coifa_ctrl_reset.sv $(SOURCES)

clean:
	rm -rf $(BUILD)
