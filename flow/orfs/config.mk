export DESIGN_NAME = wurx_ctrl
export DESIGN_NICKNAME = wurx_ctrl
export PLATFORM = ihp-sg13g2

# NETLIST AND CONSTRAINTS
# Synthesis is skipped, so the netlist that the SPICE decks simulate is placed and routed as it is.
export SYNTH_NETLIST_FILES = $(BUGWAKE_ROOT)/build/wurx_ctrl.v
export SDC_FILE = $(BUGWAKE_ROOT)/flow/wurx_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# CELLS LEFT AS SYNTHESISED
# The flow must not change the cells. Port buffers, the removal of Yosys's output buffers and the repairs after the
# clock tree and global routing are turned off. The hooks below mark every net and cell dont_touch, which keeps the
# resizer and the clock tree builder off them, and skip clock tree synthesis. benches/flow.py compares the routed
# cells with build/wurx_ctrl.v and fails on any difference.
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export PRE_FLOORPLAN_TCL = $(BUGWAKE_ROOT)/flow/orfs/dont_touch_nets.tcl
export POST_PDN_TCL = $(BUGWAKE_ROOT)/flow/orfs/dont_touch_cells.tcl
export PRE_CTS_TCL = $(BUGWAKE_ROOT)/flow/orfs/no_cts.tcl

# FLOORPLAN
# The 18 cells take about 234 um2, but the platform's power grid (rings, and TopMetal1 straps at a 75.6 um pitch
# with a 13.6 um offset) needs a core of about 60 um on a side. The cells are placed together in it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# One thread, because the placer's threads spin on so few cells (111 s of CPU for 31 s of global placement on
# eight threads).
export NUM_CORES = 1

# Fill without decap cells, as signoff's closing notes for ihp-sg13g2 advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
