bugwake datasheet
=================

bugwake is a 24.125 GHz OOK wake-up receiver macro for IHP SG13G2. It is built from the four common-emitter
npn13G2 stages of the receive LNA. Stages 1 and 4 are identical reconfigurable cells (det_core). Each takes its
supply through a PMOS switch in parallel with an rppd shunt R_sh that is decoupled at RF by cmim. With the switch
open the collector current flows through R_sh and the stage works as a square-law envelope detector, while its tank
still resonates at the carrier. A received '1' raises the detector current by I_c0 (v_be/V_T)^2/4 and pulls the
shunt node vdet down.

A bias loop sets the detector current while `hold` is low. An OTA compares vdet with a replica node, which carries
I_c0/10 through 10 R_sh, and charges a 20 pF cmim hold capacitor through a T-switch. A PMOS source follower reads the
held voltage and drives the base through R_b = 2 kOhm, so the base is voltage-driven at baseband and base current
never drains the hold capacitor. When `hold` rises the loop holds, the baseband amplifier leaves its pre-charge and
the receiver listens.

Behind the detector sit a differential baseband amplifier, AC-coupled by 5 pF cmim into rhigh-biased gates with its
own offset stored on output capacitors during tracking, and a differential Schmitt trigger whose threshold sits a
set amount above the idle baseline.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - in
     - LNA input, 50 ohm
   * - rfout
     - out
     - LNA output to the receive mixer, 50 ohm
   * - dout
     - out
     - wake data, CMOS
   * - mode[1:0]
     - in
     - 00 off, 01 low-power, 10 boosted, 11 LNA
   * - hold
     - in
     - low tracks the bias loop, high holds it
   * - test_en, atest_sel
     - in
     - test mode and analog test source (0 baseband output, 1 held base bias)
   * - rst_n
     - in
     - low forces the off state
   * - iref
     - in
     - 4 uA reference current into the macro. The pin sits 0.16 to 0.22 V below vdd, which is all the headroom
       that a source fed from vdd gets (an open item of the README)
   * - itest
     - in
     - test injection current into the macro, a pedestal of at most 1 uA plus the pattern
   * - atest
     - out
     - buffered analog test output, for a 10 pF tester load
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -20 to 85 C

Operation
---------

A wake-up starts with `hold` low for at least 20 us after the supply and mode are set, so the loop settles the
detector current. Raising `hold` freezes the bias, and the receiver decodes from 1 us after that edge. Mode,
`test_en` and `atest_sel` are latched while `hold` is low and kept while it is high, so a pin change during hold takes
effect at the next tracking phase. The tracking phase should be repeated often enough that the held current stays
within its droop figure (100 us at 85 C is the specified hold).

Test mode
---------

Production testers have no 24 GHz source. With `test_en` high in a wake mode, a cascoded NMOS mirror copies `itest`
into vdet of the detecting stage, and a unity-gain buffer drives `atest` from the baseband output or the held base
bias. The pedestal flows while the loop tracks, so the loop lowers the detector current by the pedestal, and the
model adds it back. The tester predicts the RF response as follows:

- read the held base bias at atest (`atest_sel` high), which gives the detector current through the model's table
  for this process, and add the pedestal back;
- take the base voltage per volt of source EMF from the model of the input match;
- apply the square law I_c0 (v_be/V_T)^2/4 for the detector current change at the power of interest;
- inject a step through itest and read the baseband output at atest (`atest_sel` low), which gives the transimpedance
  that turns the predicted current change into a baseband voltage. Switching `atest_sel` kicks the detector node and
  the baseband, which settle within about 1.5 us at ff_hot, so the step should come at least 4 us after the switch.

Operating figures
-----------------

Transistor-level figures at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C,
wcs passives and HBTs) and ff_hot (ff, 1.32 V, 85 C, bcs passives and HBTs). Every figure comes from run F of the
README (CI on commit 425819d), with det_core extracted from its layout and every other block from its schematic,
unless the source column says otherwise. There is no model figure yet: the model bench comes with the next release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - detector current I_c0 (target 20 uA)
     - 20.43 uA
     - 20.26 uA
     - 20.68 uA
     - decode bench, idle before the burst
   * - detector current change, low-power, -30 dBm
     - 15.17 uA
     - 25.21 uA
     - 8.44 uA
     - decode bench, last 10 ns of a 30 ns burst
   * - detector current change, boosted, -50, -30, -15 dBm
     - 1.48, 59.8, 73.7 uA
     - 1.04, 45.1, 54.4 uA
     - 2.01, 77.7, 96.7 uA
     - decode bench; 0.80 to 2.34 uA at -50 dBm over five mismatch samples at tt
   * - low-power supply current, iref included
     - 55.6 uA
     -
     -
     - power bench (the specification sets it at tt)
   * - boosted power
     - 8.64 mW
     -
     -
     - power bench (the specification sets it at tt)
   * - LNA-mode gain at the corner's temperature (at -20 C, 85 C)
     - 23.1 dB (24.1, 21.7)
     - 18.9 dB (18.9, 16.3)
     - 27.2 dB (29.6, 27.2)
     - lna bench
   * - LNA stage current at -20 and 85 C
     - 1.75, 2.35 mA
     - 1.54, 2.03 mA
     - 1.98, 2.68 mA
     - biasgen bench (stage_startup gives the same after a ramp and a mode change)
   * - baseband gain, bandwidth, coupling corner
     - 34.7 dB, 3.0 MHz, 5.9 kHz
     - 37.1 dB, 2.5 MHz, 3.9 kHz
     - 31.8 dB, 3.5 MHz, 9.7 kHz
     - bbamp bench
   * - slicer trips at its input (up, down)
     - 73 mV, 42 mV
     -
     -
     - scratch deck of the slicer on the first cut's schematic; the slicer bench comes with the model
   * - loop lock from power-up (low-power, boosted)
     - 13.0, 13.0 us
     - 13.7, 13.7 us
     - 13.0, 12.9 us
     - startup bench
   * - detector current drift over 100 us of hold at 85 C
     - 0.29%
     - 0.16%
     - 0.53%
     - hold bench
   * - baseband transimpedance seen at atest
     - 373 kOhm
     - 560 kOhm
     - 234 kOhm
     - responsivity bench, 50 nA step 4 us after atest_sel falls
   * - test-mode prediction error at -30 dBm, low-power
     - 0.58 dB
     - 0.89 dB
     - 0.24 dB
     - responsivity bench; 0.37 to 0.95 dB over three mismatch samples at tt

The results of every row at every corner, and the crossings of the ranges, are in the README and
`doc/crossings.rst`.

Drawn core
----------

.. image:: det_core_layout.png

det_core, the cell of stages 1 and 4, is drawn by `layout/det_core.py` with the kit's PCells (`make layout`; the
plot is made by `layout/det_core_png.py`, `make layout-png`). It is 259.4 x 227.1 um (58927 um2). The six MIM
squares at the top are C_hold (four 58 x 58 um units side by side, under the kit's 5625 um2 a device) and C_base
(two units); at the lower right are the replica and decoupling capacitors. R_sh and R_rep are 22 rppd units of one
width in one row with a shorted dummy at each end, the follower and the replica sink are unit devices, and the hold
node sits inside a substrate guard ring next to its T-switch. The coils, the matching networks and the routing
between the stages are outside the core, and their estimated wire loads stay in the netlists.

Every row of the sign-off simulates both det_core instances from this layout, extracted with capacitance only
(883 fF of wiring). The extraction costs LNA-mode gain: 23.0 dB extracted against 24.8 dB on the schematic at tt.

Wake-up from a real carrier
---------------------------

.. image:: wake_tt.png

A 300 ns burst at -30 dBm in low-power mode, 1 us after hold, through the whole circuit at tt with det_core
extracted (wake bench in run F of the README, about 11 carrier points a cycle). vdet1 falls by the detector current
change through R_sh, the baseband clips, and dout stays high for the burst and the slicer's release. The dip 0.1 us
after hold is the step that the hold edge leaves in the baseband. The plot is made by `doc/plot_wake.py` from the
bench's waveform file (`make wake` makes the same plot in build/wake.png).
