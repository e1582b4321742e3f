# Aurlock
CONFIG := signoff/aurlock.toml
CORNER ?= tt
AT ?= iload=1e-3
PYTHON ?= python3

BENCHES := startup dcload psrr loadstep loop pdrv

.PHONY: all tables test signoff $(BENCHES) blocks clean

all: startup

# Sizing tables from ngspice sweeps
tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py aurlock/spice.py
	$(PYTHON) tools/tables.py

# One bench at one corner, with the sign-off models and netlists
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at $(AT)

# Block benches with plain ngspice
blocks:
	$(PYTHON) tools/runbench.py benches/blocks/regulator.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/driver.sp --corner $(CORNER)
	$(PYTHON) tools/runbench.py benches/blocks/phases.sp --corner $(CORNER)

# Project tests, then every sign-off configuration
test:
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build/runs build/signoff
