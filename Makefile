# Aurlock
CONFIG := signoff/aurlock.toml
CORNER ?= tt
AT ?= iload=1e-3
FCLK ?= 20e6
PYTHON ?= python3

BENCHES := startup dcload psrr loadstep loop pdrv
MODEL_RUNS ?= build/model/runs
RUNNAME ?= signoff sim of the model bench at commit $(shell git rev-parse --short HEAD)

.PHONY: all deps tables test signoff $(BENCHES) model sweeps sweep-doc blocks crossings nopulse clean layout plots datasheet-rows

all: startup

# Python packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib

# The drawn P-channel driver, with the kit's PCells from KLayout
layout:
	$(PYTHON) layout/pdrv.py

# Sizing tables from ngspice sweeps
tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py aurlock/spice.py
	$(PYTHON) tools/tables.py

# One bench at one corner and clock (FCLK=40e6 for the stretch point), with the sign-off models and netlists
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at fclk=$(FCLK) --at $(AT)

# The model at one corner: block simulations, the model's figures and the transistor ripple at 1 mA
model: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# The model bench at the three corners, then its sweeps into doc/model_sweeps.rst
sweeps: deps layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 || exit 1; \
	  mkdir -p $(MODEL_RUNS)/$$corner; \
	  cp build/signoff/aurlock.sim.model/spec/model/$$corner/params.json $(MODEL_RUNS)/$$corner/ || exit 1; \
	done
	$(MAKE) sweep-doc

# Sweeps from parameters already simulated, for example MODEL_RUNS=build/signoff/aurlock/spec/model
sweep-doc:
	$(PYTHON) -m model.sweep $(MODEL_RUNS) --run "$(RUNNAME)"

# Block benches with plain ngspice
blocks:
	$(PYTHON) tools/runbench.py benches/blocks/regulator.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/phases.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/prech.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/onlevel.sp --corner $(CORNER)

# Block benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings: layout
	$(PYTHON) tools/crossings.py --jobs 3

# Datasheet plots and rows from the spec folders of a sign-off run, for example
# make plots RUN=build/signoff/aurlock/spec (MODEL=build/model adds the model's rejection curves)
# make datasheet-rows RUN=build/signoff/aurlock/spec DRIVER_RUN=build/signoff/pdrv/spec RUN_NAME="CI run of ..."
plots: deps
	@test -n "$(RUN)" || { echo "plots: set RUN to the spec folder of a sign-off run"; exit 1; }
	$(PYTHON) tools/plots.py $(RUN) $(if $(MODEL),--model $(MODEL))

datasheet-rows:
	@test -n "$(RUN)" -a -n "$(DRIVER_RUN)" -a -n "$(RUN_NAME)" || \
	  { echo "datasheet-rows: set RUN, DRIVER_RUN and RUN_NAME"; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN) $(DRIVER_RUN) --run "$(RUN_NAME)"

# Project tests, then both sign-off configurations side by side
# The driver's configuration runs on DRIVER_CORES more processes beside the whole pump, so that CI does not wait for it.
# Its log is printed once both have ended, and either one's failure fails the target.
CORES ?= $(shell nproc)
DRIVER_CORES ?= 2
test: deps layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@echo "signoff: signoff/pdrv.toml on $(DRIVER_CORES) cores beside signoff/aurlock.toml, log in build/signoff-pdrv.log"
	@signoff run -j $(DRIVER_CORES) signoff/pdrv.toml > build/signoff-pdrv.log 2>&1 & driver=$$!; \
	signoff run -j $(CORES) signoff/aurlock.toml; pump=$$?; \
	wait $$driver; driver_status=$$?; \
	echo "signoff: signoff/aurlock.toml exit $$pump, signoff/pdrv.toml exit $$driver_status"; \
	echo "signoff: signoff/pdrv.toml"; cat build/signoff-pdrv.log; \
	test $$pump -eq 0 -a $$driver_status -eq 0

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build/runs build/signoff

# The P-channel driver bench with the anti-deadlock pulse disconnected, on a patched copy
nopulse:
	rm -rf build/nopulse && mkdir -p build/nopulse
	cp -r cells benches layout build/nopulse/
	cd build/nopulse && patch -p1 -s < ../../tests/faults/no_antideadlock.patch
	$(PYTHON) tools/runbench.py build/nopulse/benches/pdrv.sp --corner $(CORNER) --out build/runs/nopulse_$(CORNER)
	$(PYTHON) -m aurlock.post pdrv build/runs/nopulse_$(CORNER)
