CONFIG := signoff/wrasse_lock.toml
CORNER ?= tt
TARGET ?= 1.80e9
SEEDS ?= 20
VDD ?= 1.62
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VCO_CONFIG := signoff/wl_vco.toml

# a failed sim must fail make, though its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

include mk/rtl.mk

# The macro's benches simulate this netlist of make pex. Each target that
# simulates the macro builds it once when it is missing or older than its
# sources; make pex itself rebuilds it whenever it is called.
EXTRACTED := build/extracted/wl_vco_reduced.spice
EXTRACTION_SOURCES := layout/wl_vco.py signoff/wl_vco.toml scripts/fold_parallel.py scripts/mim_overlap.py \
	scripts/ground_coupling.py

.PHONY: sim corners mc sweep-codes test unit timestep layout lvs pex model-check model-sweep crossed wiring-spread supply-pushing kmod-crossed varactor-cv logic record-ci plots flow clock-load

# MAIN JOB
# The whole macro with wl_cal in the loop at one corner and one carrier.
sim: cosim $(EXTRACTED)
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0 --at ftarget=$(TARGET) | tee build/sim.log
	@grep -Eo "code=[0-9]+|carrier_ghz=[0-9.]+" build/sim.log | tr '\n' ' '; echo

# SWEEPS
# Each writes its figures and the command that made them under results/.
corners: cosim $(EXTRACTED)
	scripts/record.sh results/corners cal --samples 0 --at ftarget=1.8e9
	scripts/record.sh results/corners-startup startup --samples 0
	scripts/record.sh results/corners-reenable reenable --samples 0

# CORNER=ss names the slow corner of the configuration, ss_cold
mc: $(EXTRACTED)
	scripts/record.sh results/mc-$(CORNER)-$(VDD) startup --corner $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER))) --samples $(SEEDS) --at vdd=$(VDD)

sweep-codes: $(EXTRACTED)
	scripts/record.sh results/sweep-codes codes --samples 0

# Crossed points of supply, temperature and the kit's passives, one run of each
# block's shortest bench; results/crossed/figures.md is their table. Each group
# of corners runs at its own supply and temperature, because the rows' own
# points (such as vdd = 1.62 for range_bottom_lv) would otherwise be swept in.
CROSSED_GROUPS := ss_cold_hv,ff_rchigh_cold:1.98:-40 ss_hot_lv,ff_hot_lv,ss_rclow_hot:1.62:85 \
	ff_cold_lv,ss_rclow_cold:1.62:-40 ff_rchigh_hot:1.98:85
# The four groups of a bench run at once, two cores each; each run's output is
# in its folder, and a failed run fails make once the table is written.
crossed: $(EXTRACTED)
	status=0; \
	for bench in range startup reenable divider codestep; do \
	  pids=""; \
	  for group in $(CROSSED_GROUPS); do \
	    IFS=: read corners vdd temp <<< "$$group"; \
	    CONFIG=results/crossed/crossed.toml scripts/record.sh results/crossed/$$bench/$${vdd}V_$${temp}C $$bench \
	      --corner $$corners --at vdd=$$vdd --at temp=$$temp --samples 0 -j 2 > /dev/null & pids="$$pids $$!"; \
	  done; \
	  for pid in $$pids; do wait $$pid || status=1; done; \
	done; \
	$(PYTHON) scripts/crossed_table.py results/crossed > results/crossed/figures.md || status=1; \
	exit $$status

# Range ends with the tank's wiring capacitance scaled to the ends of the spread
# between Magic's low and high styles, which CI's nominal extraction never sees.
wiring-spread: $(EXTRACTED)
	for factor in 0.85 1.30; do \
	  $(PYTHON) scripts/scale_wiring.py build/extracted/wl_vco_folded.spice build/extracted/wl_vco_scaled$$factor.spice $$factor tankp tankn || exit 1; \
	  $(PYTHON) scripts/ground_coupling.py build/extracted/wl_vco_scaled$$factor.spice build/extracted/wl_vco_wiring$$factor.spice --keep tankp,tankn || exit 1; \
	  scripts/record.sh results/wiring-spread/x$$factor-ss range --corner ss_cold --at vdd=1.62,1.98 --at temp=-40 --samples 0 -D wiring=wiring$$factor -j 2; \
	  scripts/record.sh results/wiring-spread/x$$factor-ff range --corner ff_hot --at vdd=1.62,1.98 --at temp=85 --samples 0 -D wiring=wiring$$factor -j 2; \
	done

# Supply pushing: codes 0 and 31 at both ends of the supply at each locked corner's process and temperature.
supply-pushing: $(EXTRACTED)
	scripts/record.sh results/supply-pushing/tt range --corner tt --at vdd=1.62,1.98 --at temp=27 --samples 0 -j 2
	scripts/record.sh results/supply-pushing/ss_cold range --corner ss_cold --at vdd=1.62,1.98 --at temp=-40 --samples 0 -j 2
	scripts/record.sh results/supply-pushing/ff_hot range --corner ff_hot --at vdd=1.62,1.98 --at temp=85 --samples 0 -j 2

# The modulation gain at each process with the supply and the temperature at
# both ends of their range, the points that the locked corners leave out.
kmod-crossed: $(EXTRACTED)
	scripts/record.sh results/kmod-crossed kmod --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85 --samples 0 -j 8

# One modulation varactor's C-V at each corner, and its slope weighted over a
# swing against bias, for the choice of the pair's bias.
# Each corner runs alone, since the deck has no supply for signoff to set.
varactor-cv:
	for corner in tt ss_cold ff_hot; do \
	  scripts/record.sh results/varactor-cv/$$corner cv --corner $$corner --samples 0 > /dev/null || exit 1; \
	done

timestep: cosim $(EXTRACTED)
	scripts/record.sh results/timestep-codes codes --corner tt --samples 0 --at tstep=3e-12
	scripts/record.sh results/timestep-cal cal --corner tt --samples 0 --at ftarget=1.8e9 --at tstep=3e-12
	scripts/record.sh results/timestep-cal-6ps cal --corner tt --samples 0 --at ftarget=1.8e9

# TESTS
unit: cosim
	$(PYTHON) -m pytest -q tests

# wl_cal in the loop of the real-number model, and its reset test, under Icarus
logic:
	$(PYTHON) benches/logic.py

# The unit tests and both configurations run at once, since the tests and the
# drawn core's checks are mostly single-threaded while the macro's benches fill
# the cores. Their reports are printed when all have ended, and any failing
# fails make.
test: cosim pex
	status=0; \
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(VCO_CONFIG) > build/wl_vco.signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	wait $$unit || status=1; \
	cat build/wl_vco.signoff.log build/unit.log; exit $$status

# DATASHEET
# record-ci keeps the datasheet's inputs from the last signoff run of the macro
# (make test); plots draws them into doc/plots (needs matplotlib).
SPEC_RUNS := build/signoff/wrasse_lock/spec
record-ci:
	mkdir -p results/ci
	for corner in tt ss_cold ff_hot; do cp $(SPEC_RUNS)/codes/$$corner/post.log results/ci/codes-$$corner.log || exit 1; done
	for target in 17 18 19; do \
	  cp $(SPEC_RUNS)/kmod/tt_ftarget_$${target}00000000.0/command.log results/ci/kmod-tt-$$target.log || exit 1; \
	done
	$(PYTHON) scripts/cal_trace.py $(SPEC_RUNS)/cal/tt_ftarget_1800000000.0/cal.dat 1.8 results/ci/cal-trace.csv
	cp $(SPEC_RUNS)/values.csv $(SPEC_RUNS)/table.md results/ci/
	echo "make record-ci after make test at commit $$(git rev-parse --short HEAD): copies of $(SPEC_RUNS)/codes/*/post.log, kmod/tt_*/command.log, values.csv and table.md, and scripts/cal_trace.py on cal/tt_ftarget_1800000000.0/cal.dat" > results/ci/command.txt

plots:
	$(PYTHON) scripts/plots.py results/ci doc/plots

# DRAWN CORE
# layout writes build/gds/wl_vco.gds and renders doc/wl_vco.png
layout:
	$(KLAYOUT_PYTHON) layout/wl_vco.py --png doc/wl_vco.png

lvs: layout
	signoff run $(VCO_CONFIG) --only drc,lvs

# The macro's benches simulate the extracted core less the metal4-over-metal3
# overlap that Magic counts inside every MIM, with its parallel fingers folded
# into m, which keeps every device and capacitance but not 750 instance lines,
# and its coupling capacitors under 2% of both of their nets grounded, which
# keeps every net's capacitance and took a seventh off a run measured three at
# a time, far less under CI's full load (doc/notes/ci-time.md). The drawn core's
# own configuration simulates Magic's extraction as it is, folded alone.
pex: layout
	signoff extract $(VCO_CONFIG) wl_vco -D netlist=
	$(PYTHON) scripts/fold_parallel.py build/extracted/wl_vco.spice build/extracted/wl_vco_magic_folded.spice
	$(PYTHON) scripts/mim_overlap.py build/extracted/wl_vco.spice build/extracted/wl_vco_shielded.spice
	$(PYTHON) scripts/fold_parallel.py build/extracted/wl_vco_shielded.spice build/extracted/wl_vco_folded.spice
	$(PYTHON) scripts/ground_coupling.py build/extracted/wl_vco_folded.spice $(EXTRACTED) --keep tankp,tankn

$(EXTRACTED): $(EXTRACTION_SOURCES)
	$(MAKE) pex

# MODEL
# The model bench at one corner on the netlist of make pex: the transistors'
# search and held codes, the model fitted to them, and the two figures with the
# codes and carriers behind them. It fails when a model row is missed.
model-check: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER) --at ftarget=$(TARGET) --out build/model-check | tee build/model-check.log

# Every target from 1.70 to 1.90 GHz and the modulation line at each carrier, on
# the model with the parameters that the model bench fits at each corner.
model-sweep: $(EXTRACTED)
	scripts/record.sh results/model-sweep/runs model --samples 0 -j 3
	$(PYTHON) scripts/model_sweep.py build/record/results-model-sweep-runs/spec/model results/model-sweep

# CALIBRATION LOGIC
# wl_cal placed and routed by the stock ORFS flow on sky130hd, with its work
# under build/flow. It prints the worst slack of the slow and fast corners and
# the detailed router's violations.
flow:
	$(PYTHON) flow/run.py

# The converter's load in every macro bench is the clock input of the routed
# wl_cal (benches/cal_clock.spice, committed), drawn from the last make flow.
FLOW_RESULTS := build/flow/results/sky130hd/wl_cal/base
clock-load:
	$(PYTHON) scripts/clock_load.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib benches/cal_clock.spice
