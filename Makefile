CONFIG := signoff/wrasse_lock.toml
CORNER ?= tt
TARGET ?= 1.80e9
SEEDS ?= 20
VDD ?= 1.62
PYTHON ?= python3

# a failed sim must fail make, though its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

include mk/rtl.mk

.PHONY: sim corners mc sweep-codes test unit timestep layout lvs pex model-check

# MAIN JOB
# The whole macro with wl_cal in the loop at one corner and one carrier.
sim: cosim
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0 --at ftarget=$(TARGET) | tee build/sim.log
	@grep -Eo "code=[0-9]+|carrier_ghz=[0-9.]+" build/sim.log | tr '\n' ' '; echo

# SWEEPS
# Each writes its figures and the command that made them under results/.
corners: cosim
	scripts/record.sh results/corners cal --samples 0 --at ftarget=1.8e9
	scripts/record.sh results/corners-startup startup --samples 0
	scripts/record.sh results/corners-reenable reenable --samples 0

# CORNER=ss names the slow corner of the configuration, ss_cold
mc:
	scripts/record.sh results/mc-$(CORNER)-$(VDD) startup --corner $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER))) --samples $(SEEDS) --at vdd=$(VDD)

sweep-codes:
	scripts/record.sh results/sweep-codes codes --samples 0

timestep: cosim
	scripts/record.sh results/timestep-codes codes --corner tt --samples 0 --at tstep=3e-12
	scripts/record.sh results/timestep-cal cal --corner tt --samples 0 --at ftarget=1.8e9 --at tstep=3e-12

# TESTS
unit: cosim
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run $(CONFIG)

# NOT BUILT YET
layout lvs pex model-check:
	@echo "make $@: the drawn core and the model are not built yet (signoff/pending)"; exit 1
