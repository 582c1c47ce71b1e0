SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/coifa.toml
RUNS    := build/signoff/coifa.sim.calibration/spec/calibration
# the four figures that make calibrate prints from each run's log
FIGURES := '^(offset_pre_uv|code|cycles|offset_uv) *='

.PHONY: all cosim rtl calibrate plot test crossings clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

rtl:
	$(MAKE) -C rtl lint synth

# calibration at the typical corner: the nominal circuit and mismatch samples 1 and 2
calibrate: cosim
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt --samples 2 -j 3
	@for run in tt tt_sample_1 tt_sample_2; do \
	  n=$$(grep -cE $(FIGURES) $(RUNS)/$$run/run.log); \
	  [ "$$n" = 4 ] || { echo "$$run: a figure is missing from its log"; exit 1; }; \
	  printf '%-12s' $$run; \
	  grep -E $(FIGURES) $(RUNS)/$$run/run.log | tr -s ' ' | tr '\n' ' '; echo; \
	done

plot: calibrate
	$(PYTHON) scripts/plot_calibration.py $(RUNS)/tt_sample_2/calibration.dat doc/calibration_tt.png \
	  --title 'Calibration at tt, mismatch sample 2'

# the whole sign-off; signoff/pending lists what is still open
test: cosim rtl
	@echo "pending items:"; cat signoff/pending; echo
	$(SIGNOFF) run $(CONFIG)

# shortest bench of each block at the crossings of the specified ranges, kept out of CI
# a failed bench or a missed row makes the target fail after every bench has run
CROSSINGS := crossings/coifa_crossings.toml
CROSSING_CORNERS := ff_hot_1v7,ss_low_cold_1v7,ss_low_cold_1v9,ss_low_hot_1v7,ss_low_hot_1v9,ff_high_cold_1v7,ff_high_cold_1v9,ff_high_hot_1v7,ff_high_hot_1v9
CROSSING_BENCHES := loop step startup comparator trim
CROSSING_CALIBRATION := ss_low_cold_1v7,ff_hot_1v7
CROSSING_RUNS := build/crossings

crossings: cosim
	@mkdir -p $(CROSSING_RUNS); status=0; \
	for bench in $(CROSSING_BENCHES) calibration; do \
	  corners=$(CROSSING_CORNERS); samples=0; \
	  case $$bench in trim) samples=2;; calibration) corners=$(CROSSING_CALIBRATION); samples=2;; esac; \
	  log=$(CROSSING_RUNS)/$$bench.log; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corners --samples $$samples -j 2 \
	    --out $(CROSSING_RUNS)/$$bench >$$log 2>&1 || status=1; \
	  grep -E "^($$bench|row) " $$log || cat $$log; \
	  if grep "^row " $$log | grep -vqE ", (met|measured) on "; then status=1; fi; \
	done; \
	exit $$status

clean:
	rm -rf build
