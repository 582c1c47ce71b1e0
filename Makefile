SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/coifa.toml
RUNS    := build/signoff/coifa.sim.calibration/spec/calibration

.PHONY: all cosim rtl calibrate plot test clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

rtl:
	$(MAKE) -C rtl lint synth

# one calibration at the typical corner
calibrate: cosim
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt

plot: calibrate
	$(PYTHON) scripts/plot_calibration.py $(RUNS)/tt/calibration.dat doc/calibration_tt.png

# the whole sign-off; signoff/pending lists what is still open
test: cosim rtl
	@echo "pending items:"; cat signoff/pending; echo
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
