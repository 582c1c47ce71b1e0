SIGNOFF ?= signoff
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG  := signoff/coifa.toml
BLOCKS  := core stage2 switches comparator bias
CONFIGS := $(foreach block,$(BLOCKS),signoff/coifa_$(block).toml) signoff/coifa.toml
LAYOUT  := build/layout/coifa_core.gds
LAYOUTS := $(foreach block,$(BLOCKS),build/layout/coifa_$(block).gds)
# blocks with many parallel units, simulated from magic's netlist with those units merged
MERGED  := build/extracted/coifa_core_merged.spice build/extracted/coifa_bias_merged.spice
RUNS    := build/signoff/coifa.sim.calibration/spec/calibration
# the four figures that make calibrate prints from each run's log
FIGURES := '^(offset_pre_uv|code|cycles|offset_uv) *='

.PHONY: all cosim rtl model layout layout-rules extract check calibrate plot layout-plot test crossings model-records noise-crosscheck flow curves clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

rtl:
	$(MAKE) -C rtl lint synth

model:
	$(MAKE) -C model

layout: $(LAYOUTS)

build/layout/coifa_%.gds: layout/coifa_%.py layout/devices.py
	$(KLAYOUT_PYTHON) $< $@

# the kit's lvtn.4b and licon.15, which the sign-off's DRC deck does not run
layout-rules: $(LAYOUTS)
	$(KLAYOUT_PYTHON) scripts/check_layout_rules.py $(LAYOUTS)

build/layout/coifa_core.gds build/layout/coifa_bias.gds: layout/stage1.py layout/trimdac.py
build/layout/coifa_comparator.gds: layout/stage1.py

# magic's netlist with the parallel units and fingers merged, which the sign-off simulates
extract: $(MERGED)

build/extracted/coifa_%_merged.spice: build/layout/coifa_%.gds spice/coifa_%.spice layout/merge_parallel.py
	rm -f build/extracted/coifa_$*.spice $@
	$(SIGNOFF) extract signoff/coifa_$*.toml coifa_$* -D $*_netlist=
	$(PYTHON) layout/merge_parallel.py build/extracted/coifa_$*.spice $@

build/extracted/coifa_core_merged.spice: spice/coifa_stage1.spice spice/coifa_trimdac.spice

check:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# calibration at the typical corner: the nominal circuit and mismatch samples 1 to 4, of which
# sample 4 is positive before trim and sample 3 well negative, so that both DACs step
calibrate: cosim layout extract
	@status=0; $(SIGNOFF) sim $(CONFIG) calibration --corner tt --samples 4 -j 5 || status=1; \
	for run in tt tt_sample_1 tt_sample_2 tt_sample_3 tt_sample_4; do \
	  n=$$(grep -cE $(FIGURES) $(RUNS)/$$run/run.log); \
	  [ "$$n" = 4 ] || { echo "$$run: a figure is missing from its log"; exit 1; }; \
	  printf '%-12s' $$run; \
	  grep -E $(FIGURES) $(RUNS)/$$run/run.log | tr -s ' ' | tr '\n' ' '; echo; \
	done; \
	exit $$status

# plotting packages go into a virtual environment of the build, so that nothing outside it changes
VENV := build/venv
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy

# a missed row fails calibrate but still leaves the runs to plot
plot: $(VENV)/bin/python
	-$(MAKE) calibrate
	$(VENV)/bin/python scripts/plot_calibration.py $(RUNS)/tt_sample_2/calibration.dat doc/calibration_tt.png \
	  --title 'Calibration at tt, mismatch sample 2'

layout-plot: $(LAYOUTS)
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT) doc/coifa_core_layout.png --width 600
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(filter-out $(LAYOUT),$(LAYOUTS)) doc/coifa_blocks_layout.png --width 900

# the whole sign-off, every configuration even after a failure; signoff/pending lists what is still open
test: cosim rtl model check layout layout-rules extract
	@echo "pending items:"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# shortest bench of each block at the crossings of the specified ranges, kept out of CI
# every bench runs, and a bench that signoff fails makes the target fail at the end
CROSSINGS := crossings/coifa_crossings.toml
CROSSING_CORNERS := ff_hot_1v7,ss_low_cold_1v7,ss_low_cold_1v9,ss_low_hot_1v7,ss_low_hot_1v9,ff_high_cold_1v7,ff_high_cold_1v9,ff_high_hot_1v7,ff_high_hot_1v9
CROSSING_BENCHES := loop step startup comparator trim
CROSSING_CALIBRATION := ss_low_cold_1v7,ff_hot_1v7
CROSSING_RUNS := build/crossings

crossings: cosim layout extract
	@mkdir -p $(CROSSING_RUNS); status=0; \
	for bench in $(CROSSING_BENCHES) calibration; do \
	  corners=$(CROSSING_CORNERS); samples=0; \
	  case $$bench in trim) samples=2;; calibration) corners=$(CROSSING_CALIBRATION); samples=2;; esac; \
	  log=$(CROSSING_RUNS)/$$bench.log; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corners --samples $$samples -j 2 \
	    --out $(CROSSING_RUNS)/$$bench >$$log 2>&1 || status=1; \
	  grep -E "^($$bench|row) " $$log || cat $$log; \
	done; \
	exit $$status

# records of the real-number model, kept out of CI: the controller bench's calibration and re-trim
# sweeps, the linearity of both DACs from the bit weights of MODEL_PARAMS, and their linearity over
# RECORD_SAMPLES mismatch samples at tt from the weights bench
MODEL_PARAMS := tests/cases/model_tt_extracted.params
RECORDS := doc/records
RECORD_RUNS := build/records
RECORD_CONFIG := datasheet/coifa_records.toml
RECORD_SAMPLES := 30

model-records:
	rm -rf $(RECORD_RUNS)
	mkdir -p $(RECORD_RUNS) $(RECORDS)
	$(MAKE) -s -C rtl bench BENCH_ARGS=+record=$(CURDIR)/$(RECORD_RUNS) >$(RECORD_RUNS)/bench.log
	@grep -q '^failures = ' $(RECORD_RUNS)/bench.log || { cat $(RECORD_RUNS)/bench.log; echo "the bench did not finish"; exit 1; }
	{ echo "# made by make model-records, the output of make -C rtl bench"; \
	  grep -E '^(sweep|miss|cases|retrim_cases|retrim_misses|retrim_reach_lsb|failures) ' $(RECORD_RUNS)/bench.log; } \
	  >$(RECORDS)/controller_bench.txt
	for name in calibration_sweep calibration_cycles calibration_misses retrim_sweep; do \
	  { echo "# made by make model-records from the sweep of make -C rtl bench"; cat $(RECORD_RUNS)/$$name.csv; } \
	    >$(RECORDS)/$$name.csv || exit 1; \
	done
	$(PYTHON) model/dac_linearity.py params $(MODEL_PARAMS) $(RECORDS)/dac_linearity.csv \
	  $(RECORDS)/dac_linearity_summary.csv --command "make model-records"
	$(SIGNOFF) sim $(RECORD_CONFIG) weights --corner tt --samples $(RECORD_SAMPLES) -j 2 \
	  --out $(RECORD_RUNS)/weights >$(RECORD_RUNS)/weights.log 2>&1 || { cat $(RECORD_RUNS)/weights.log; exit 1; }
	$(PYTHON) model/dac_linearity.py samples $(RECORD_RUNS)/weights $(RECORD_SAMPLES) $(RECORD_RUNS)/dac_samples \
	  --command "make model-records" >$(RECORD_RUNS)/dac_worst.txt
	cp $(RECORD_RUNS)/dac_samples/dac_linearity_samples.csv $(RECORDS)/dac_linearity_samples.csv
	{ echo "# made by make model-records from $(RECORD_SAMPLES) mismatch samples of the weights bench at tt"; \
	  cat $(RECORD_RUNS)/dac_worst.txt; } >$(RECORDS)/dac_linearity_worst.txt
	@cat $(RECORDS)/controller_bench.txt $(RECORDS)/dac_linearity_summary.csv $(RECORDS)/dac_linearity_worst.txt

# transistor calibrations at tt with three of the model's noise seeds in series with gp, and the
# model's codes for the same seeds, kept out of CI; the bench-only top is made from the top's netlist
NOISE_TOP := build/noise/coifa_noise.spice
NOISE_RUNS := build/noise/crosscheck
NOISE_LOG := build/noise/crosscheck.log
NOISE_FIGURES := '^(noiseless|seed|seeds|cal_edge|noise)[a-z0-9_]* = '

$(NOISE_TOP): spice/coifa.spice benches/noise_top.py
	mkdir -p $(dir $@)
	$(PYTHON) benches/noise_top.py $< $@

noise-crosscheck: cosim model layout extract $(NOISE_TOP)
	rm -rf $(NOISE_RUNS)
	$(SIGNOFF) sim $(RECORD_CONFIG) noise_crosscheck --corner tt --out $(NOISE_RUNS) >$(NOISE_LOG) 2>&1 \
	  || { cat $(NOISE_LOG); exit 1; }
	@log=$(NOISE_RUNS)/spec/noise_crosscheck/tt/command.log; \
	grep -qE '^seeds = ' $$log || { cat $(NOISE_LOG); echo "the cross-check printed no figures"; exit 1; }; \
	{ echo "# made by make noise-crosscheck: transistor and model calibrations at tt with the same noise seeds"; \
	  grep -E $(NOISE_FIGURES) $$log; } >$(RECORDS)/noise_crosscheck.txt
	@cat $(RECORDS)/noise_crosscheck.txt

# the controller through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# datasheet curves, kept out of CI: each bench's runs go to its own folder, then the plots into doc/
CURVES := datasheet/coifa_curves.toml
CURVE_RUNS := build/curves
PLOT_CURVES := $(VENV)/bin/python scripts/plot_curves.py

curves: $(VENV)/bin/python layout extract
	@mkdir -p $(CURVE_RUNS)
	$(SIGNOFF) sim $(CURVES) loop --corner ff_hot,ss_hot,ss_cold -j 2 --out $(CURVE_RUNS)/loop
	$(SIGNOFF) sim $(CURVES) step --corner tt,ss_hot,ff_hot -j 2 --out $(CURVE_RUNS)/step
	$(SIGNOFF) sim $(CURVES) rejection --corner tt,ss_cold,ff_hot -j 2 --out $(CURVE_RUNS)/rejection
	$(SIGNOFF) sim $(CURVES) noise --corner tt,ss_hot,ff_hot -j 2 --out $(CURVE_RUNS)/noise
	$(SIGNOFF) sim $(CURVES) drift --corner tt --out $(CURVE_RUNS)/drift_nominal
	$(SIGNOFF) sim $(CURVES) drift --corner tt --samples 30 -j 2 --out $(CURVE_RUNS)/drift
	$(SIGNOFF) sim $(CURVES) retrim_drift --corner tt --samples 30 -j 2 --out $(CURVE_RUNS)/retrim_drift
	$(PLOT_CURVES) loop $(CURVE_RUNS) doc/loop_gain.png --corners ff_hot,ss_hot,ss_cold
	$(PLOT_CURVES) step $(CURVE_RUNS) doc/step_response.png --corners tt,ss_hot,ff_hot
	$(PLOT_CURVES) rejection $(CURVE_RUNS) doc/rejection.png --corners tt,ss_cold,ff_hot
	$(PLOT_CURVES) noise $(CURVE_RUNS) doc/noise.png --corners tt,ss_hot,ff_hot
	$(PLOT_CURVES) offsets $(CURVE_RUNS) doc/offset_trim.png --samples 30
	$(PLOT_CURVES) drift $(CURVE_RUNS) doc/drift.png --corners drift_nominal/tt,tt_sample_1,tt_sample_2
	$(PLOT_CURVES) retrim $(CURVE_RUNS) doc/retrim_drift.png --samples 30

clean:
	rm -rf build
