PYTHON ?= python3
CONFIG := signoff/bugwake.toml
BENCH ?= wake
CORNER ?= tt
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

WAKE_RUN := build/signoff/bugwake.sim.wake/spec/wake/tt
DECODE_RUN := build/signoff/bugwake.sim.decode/spec/decode/tt_pin_dbm_-30.0_rx_mode_1.0
STARTUP_RUNS := build/signoff/bugwake.sim.startup/spec/startup
COMMIT = $(shell git describe --always --dirty)

.PHONY: all deps logic logic-bench flow layout layout-png test bench wake crossings convergence signoff ci clean

all: deps logic layout

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
logic: build/wurx_ctrl.sp

build/wurx_ctrl.sp: rtl/wurx_ctrl.sv flow/synth.ys flow/logic_netlist.py
	$(PYTHON) flow/logic_netlist.py

# Bench and flow by hand, in build/logic and build/flow
logic-bench: logic
	$(PYTHON) benches/logic.py

flow: logic
	$(PYTHON) benches/flow.py

# DRAWN CORE
# The script runs every time (two seconds), so that a planted layout fault always reaches the GDS.
layout:
	$(KLAYOUT) -r layout/det_core.py

layout-png: layout
	$(KLAYOUT) -r layout/det_core_png.py

# TESTS OF THE PROJECT'S OWN CODE
# The flow's tests read the logic netlist, so it is built first.
test: deps logic
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB: A REAL BURST AT THE TYPICAL CORNER, WITH ITS PLOT
wake: all
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) doc/plot_wake.py $(WAKE_RUN)/wake_plot.txt build/wake.png

# QUICK START: THE PATTERN IN LOW-POWER MODE AT -30 DBM, WITH ITS PLOT
# --samples 0 leaves the mismatch rows out and --at puts every decode row at one point, so this is a single run.
.PHONY: decode loop-lock
decode: all
	signoff sim $(CONFIG) decode -j 1 --corner tt --samples 0 --at rx_mode=1 --at pin_dbm=-30
	$(PYTHON) doc/plot_decode.py $(DECODE_RUN)/decode_plot.txt $(DECODE_RUN)/decode_times.txt build/decode.png \
		--mode low-power --run "decode bench at tt, -30 dBm, det_core extracted, commit $(COMMIT)"

# LOOP LOCK FROM POWER-UP AT TT, BOTH WAKE MODES
loop-lock: all
	signoff sim $(CONFIG) startup -j 1 --corner tt --samples 0 --at rx_mode=1,2
	$(PYTHON) doc/plot_lock.py --low-power $(STARTUP_RUNS)/tt_rx_mode_1.0/startup_ic.txt \
		--boosted $(STARTUP_RUNS)/tt_rx_mode_2.0/startup_ic.txt build/loop_lock.png \
		--run "startup bench at tt, det_core extracted, commit $(COMMIT)"

# MODEL RECORDS, OUTSIDE CI
# model-corners runs the model bench at the three corners. model-sweep then runs its own transistor bursts at
# several powers in each mode on each corner's parameters (about 36 CPU-minutes a corner) and plots the detector
# current change from -70 to -10 dBm.
MODEL_RUNS := build/signoff/bugwake.sim.model/spec/model
# ngspice outside signoff finds the kit's compiled models through the init file that signoff left.
MODEL_INIT := SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/bugwake.sim.model/spice
.PHONY: model-corners model-sweep
model-corners: all
	signoff sim $(CONFIG) model -j 3 --samples 0

model-sweep: model-corners
	$(MODEL_INIT) $(PYTHON) benches/model_sweep.py $(MODEL_RUNS) | tee build/model_sweep.md
	for corner in tt ss_cold ff_hot; do \
		$(PYTHON) doc/plot_dic.py build/model_sweep/$$corner.csv build/dic_$$corner.png \
			--run "model bench and bursts at $$corner, det_core extracted, commit $(COMMIT)" || exit 1; \
	done

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
crossings: all
	$(PYTHON) benches/crossings.py build/crossings.md

# CARRIER FIGURES AGAINST HALF THEIR STEP, AT TT, OUTSIDE CI
convergence: all
	$(PYTHON) benches/convergence.py build/convergence.md

# SIGN-OFF
# Every configuration in signoff/, so that a new one cannot be left out. Each runs even when an earlier one fails.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

ci: all test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
