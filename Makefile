# Aurlock
CONFIG := signoff/aurlock.toml
CORNER ?= tt
AT ?= iload=1e-3
PYTHON ?= python3

BENCHES := startup dcload psrr loadstep loop pdrv

.PHONY: all deps tables test signoff $(BENCHES) blocks crossings nopulse clean layout

all: startup

# Python packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

# The drawn P-channel driver, with the kit's PCells from KLayout
layout:
	$(PYTHON) layout/pdrv.py

# Sizing tables from ngspice sweeps
tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py aurlock/spice.py
	$(PYTHON) tools/tables.py

# One bench at one corner, with the sign-off models and netlists
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at $(AT)

# Block benches with plain ngspice
blocks:
	$(PYTHON) tools/runbench.py benches/blocks/regulator.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/phases.sp --corner $(CORNER)

# Block benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings: layout
	$(PYTHON) tools/crossings.py --jobs 3

# Project tests, then every sign-off configuration
test: deps layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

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
