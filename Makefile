PYTHON ?= python3
CONFIG := signoff/bugwake.toml
BENCH ?= wake
CORNER ?= tt
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

WAKE_RUN := build/signoff/bugwake.sim.wake/spec/wake/tt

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
test: deps
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB: A REAL BURST AT THE TYPICAL CORNER, WITH ITS PLOT
wake: all
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) doc/plot_wake.py $(WAKE_RUN)/wake_plot.txt build/wake.png

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
crossings: all
	$(PYTHON) benches/crossings.py build/crossings.md

# CARRIER FIGURES AGAINST HALF THEIR STEP, AT TT, OUTSIDE CI
convergence: all
	$(PYTHON) benches/convergence.py build/convergence.md

# SIGN-OFF
# Every configuration in signoff/, the drawn core first because it is short.
signoff: all
	signoff run signoff/det_core.toml
	signoff run $(CONFIG)

ci: all test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
