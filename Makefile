SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/coifa.toml
RUNS    := build/signoff/coifa.sim.calibration/spec/calibration
# the four figures that make calibrate prints from each run's log
FIGURES := '^(offset_pre_uv|code|cycles|offset_uv) *='

.PHONY: all cosim rtl calibrate plot test clean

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

# plotting packages go into a virtual environment of the build, so that nothing outside it changes
VENV := build/venv
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy

plot: calibrate $(VENV)/bin/python
	$(VENV)/bin/python scripts/plot_calibration.py $(RUNS)/tt_sample_2/calibration.dat doc/calibration_tt.png \
	  --title 'Calibration at tt, mismatch sample 2'

# the whole sign-off; signoff/pending lists what is still open
test: cosim rtl
	@echo "pending items:"; cat signoff/pending; echo
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
