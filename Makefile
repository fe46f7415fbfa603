PYTHON ?= python3
CONFIG := signoff/bugwake.toml
BENCH ?= wake
CORNER ?= tt
export TMPDIR ?= /tmp

WAKE_RUN := build/signoff/bugwake.sim.wake/spec/wake/tt

.PHONY: all deps logic test bench wake convergence signoff ci clean

all: deps logic

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
logic: build/wurx_ctrl.sp

build/wurx_ctrl.sp: rtl/wurx_ctrl.sv flow/synth.ys flow/logic_netlist.py
	$(PYTHON) flow/logic_netlist.py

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

# CARRIER FIGURES AGAINST HALF THEIR STEP, AT TT
convergence: all
	$(PYTHON) benches/convergence.py build/convergence.md

# SIGN-OFF
signoff: all
	signoff run $(CONFIG)

ci: all test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
