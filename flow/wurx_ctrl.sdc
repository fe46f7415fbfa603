# HOLD AS THE LATCH CLOCK
# hold is timed as a clock because the three sg13g2_dllrq_1 latches close at its rising edge. Its period is no
# requirement (tracking lasts about 25 us and a hold phase about 100 us), and only the rising edge is timed. A period
# of 100 ns with the rising edge at 0 keeps the numbers readable and gives the same slack as any longer one.
set period 100.0
create_clock -name hold -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports hold]
# The flow must not add cells, so no clock tree is built and the clock delay is that of the wire.
set_propagated_clock [all_clocks]

# MODE PINS
# mode[1:0] and test_en come from a tester or a controller that is not clocked by hold, and are treated as
# asynchronous to it. While hold is low a pin change passes through the latches to the outputs and is not timed.
# Each pin must be stable from t_su before the rising edge of hold to t_h after it, so that the latch closes on a
# settled value. rst_n rising is held to the same window by the latches' recovery and removal checks, and rst_n
# falling is asynchronous and not timed.
# The window is written as input delays on hold. The latest change is t_su before the next rising edge (a maximum
# delay of the period less t_su), and the earliest is t_h after it. Setup slack is then the margin on t_su and hold
# slack the margin on t_h.
set t_su 2.0
set t_h 2.0
set pins [get_ports {mode[0] mode[1] test_en rst_n}]
set_input_delay -clock hold -max [expr {$period - $t_su}] $pins
set_input_delay -clock hold -min $t_h $pins

# UNLATCHED PATHS
# atest_sel is not latched and reaches asel through one gate. A tester moves it during hold and reads atest
# microseconds later, so it gets no input delay and is not timed. mode[1:0] also reaches trk beside det1 and det4,
# where it only selects which latched output may raise trk. That path ends at trk, an output without a delay
# like the others below, and the order of trk after det1 or det4 is simulated at the hold fall instead.

# DRIVE AND LOAD
# Each output drives analog switch gates and local wiring in the receiver, about 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
# No output delay is set. The outputs switch analog blocks that settle in microseconds, which the SPICE decks
# simulate with these cells, and a nanosecond requirement on them would be invented. They are left as
# unconstrained endpoints and are not counted as timed.

# 5% DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
