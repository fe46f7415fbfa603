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
     - 4 uA reference current into the macro from a source referred to vdd. The pin sits 0.16 to 0.22 V below vdd,
       so the source must hold its current with 150 mV across it. An sg13_lv PMOS mirror of w=200u l=4u delivers it
       within 1.8% (iref_source bench)
   * - itest
     - in
     - test injection current into the macro: the 0.5 uA pedestal plus the pattern, from a current source with at
       most 1 pF at the pin, as the decode bench drives it. With more capacitance at the pin or a smaller pedestal,
       the mirror releases slowly after a '1', and at ss_cold the next '0' reads as '1'
   * - atest
     - out
     - buffered analog test output, for a 10 pF tester load
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -20 to 85 C

Operation
---------

A wake-up starts with `hold` low for at least 20 us after the supply and mode are set, so the loop settles the
detector current. Raising `hold` freezes the bias, and the receiver decodes from 1 us after that edge. Mode and
`test_en` are latched while `hold` is low and kept while it is high, so a change of either during hold takes effect
at the next tracking phase. `atest_sel` is not latched. It steers the test multiplexer at once, also during hold, so
a tester reads the held bias and then the baseband output within one hold. The pins are asynchronous to `hold`, but
mode, `test_en` and the rise of `rst_n` must be stable from 2 ns before the rising edge of `hold` to 2 ns after it.
The routed logic meets this with about 1.9 ns to spare at the slow and fast corners (flow bench). The tracking phase
should be repeated often enough that the held current stays within its droop figure (100 us at 85 C is the
specified hold).

The bias loop tracks while its strobe `trk` is high, which is only while `hold` is low and the latches hold the wake
mode that the pins select. After a mode change during hold, `trk` therefore rises only after the newly latched
stage has switched to detecting, and it never pulses when `hold` falls into a mode that does not wake (hold_fall
bench). `rst_n` low holds every control output low.

Test mode
---------

Production testers have no 24 GHz source. With `test_en` high in a wake mode, a cascoded NMOS mirror copies `itest`
into vdet of the detecting stage, and a unity-gain buffer drives `atest` from the baseband output (`atest_sel` low)
or the held base bias (`atest_sel` high). The pedestal flows while the loop tracks, so the loop lowers the detector
current by the pedestal, and the prediction adds it back.

The tester predicts the low-power RF responsivity through the pins alone, in one hold that starts from a fresh
tracking phase. A baseband that has just carried large '1's is still recovering through its coupling and reads a
step several times too small.

.. list-table::
   :header-rows: 1

   * - Step
     - Pins
     - Time from the rising edge of `hold`
   * - track
     - mode 01, `test_en` high, `itest` at its 0.5 uA pedestal, `hold` low
     - at least 20 us after power-up, or 5 us after an earlier hold
   * - read the held bias
     - `atest_sel` high, `atest` averaged over the last 0.5 us
     - 1 to 3 us
   * - release
     - `atest_sel` low
     - 3 us
   * - inject a step
     - `itest` 50 nA above the pedestal
     - 7 us
   * - read the step
     - `atest` averaged from 1 us after the step, less a line fitted over the 2 us before it
     - 8 to 8.5 us

The held bias gives the detector current through the model's table for the process corner, and the pedestal is
added back. The base voltage per volt of source EMF comes from the model of the input match, and the square law
I_c0 (v_be/V_T)^2/4 gives the detector current change at the power of interest. Switching `atest_sel` kicks the
detector node and the baseband, which settle within about 1.5 us at ff_hot, so the step comes 4 us after the switch.
The step over 50 nA is the transimpedance that turns a predicted current change into a baseband voltage at `atest`.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners of the specification, tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-20 C, wcs passives and HBTs) and ff_hot (ff, 1.32 V, 85 C, bcs passives and HBTs), and typical is tt. Every figure
comes from run I of the README, the CI run of commit 6217457, unless its source says otherwise. "Extracted" means
det_core extracted from its layout with every other block as its schematic, "schematic" a bench without det_core,
and "model" the Python model with its parameters from block simulations at the same corner. Sensitivity is the
input power at which the model's detector current change reaches 5.63 noise sigmas, which is 12 dB SNR in 1 MHz
read as the average signal power over the noise power with equal ones and zeros, or the slicer's upper trip with
its offset and the hold-edge step, whichever power is higher. The noise is taken at the slicer input and referred
to detector current, from the coupling high-pass to 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - Min
     - Typ
     - Max
     - Source
   * - detector current I_c0 (target 20 uA)
     - 20.06 uA
     - 20.54 uA
     - 21.01 uA
     - model bench, lock point of the detector chain, extracted
   * - detector current change, low-power, -30 dBm
     - 8.44 uA
     - 15.17 uA
     - 25.21 uA
     - decode bench, last 10 ns of a 30 ns burst on the analog level, extracted (ff_hot is the minimum)
   * - detector current change, boosted, -50 dBm
     - 1.06 uA
     - 1.50 uA
     - 2.04 uA
     - decode bench as above (ss_cold is the minimum)
   * - detector current change, boosted, -30 dBm
     - 44.5 uA
     - 58.8 uA
     - 76.3 uA
     - decode bench as above, at the collector's ceiling
   * - boosted sensitivity
     - -61.2 dBm
     - -60.4 dBm
     - -58.7 dBm
     - model bench, model (the specification asks for -50 dBm); the SNR point sets it at tt and ss_cold
   * - low-power sensitivity
     - -51.6 dBm
     - -49.9 dBm
     - -47.0 dBm
     - model bench, model (stretch goal -40 dBm)
   * - model against transistors, detector current change (low-power -30, boosted -30, boosted -50 dBm)
     -
     - 0.34, 0.12, 0.47 dB
     - 0.80, 0.23, 0.53 dB
     - decode bench, the model's change for the same burst from the stage deck
   * - low-power supply current, iref included
     -
     - 55.6 uA
     -
     - power bench, extracted (the specification sets it at tt)
   * - boosted power
     -
     - 8.64 mW
     -
     - power bench, extracted (the specification sets it at tt)
   * - LNA-mode gain at the corner's temperature
     - 18.9 dB
     - 23.1 dB
     - 27.2 dB
     - lna bench, extracted; 16.3 dB at ss_cold's process and supply at 85 C
   * - LNA stage current at -20 and 85 C
     - 1.54, 2.03 mA
     - 1.75, 2.35 mA
     - 1.98, 2.68 mA
     - biasgen bench, extracted
   * - baseband gain and bandwidth
     - 31.8 dB, 2.5 MHz
     - 34.7 dB, 3.0 MHz
     - 37.1 dB, 3.5 MHz
     - bbamp bench, schematic
   * - transimpedance from detector current to the slicer input
     - 488 kOhm
     - 767 kOhm
     - 1142 kOhm
     - model bench, AC of the detector chain, extracted
   * - baseband noise referred to detector current, coupling corner to 1 MHz
     - 23.3 nA
     - 24.6 nA
     - 26.4 nA
     - model bench, .noise of the detector chain in low-power mode, extracted (an estimate, because the chain is
       clocked by hold)
   * - slicer trips at its input (up, down)
     - 56.7, 32.2 mV
     - 63.9, 33.6 mV
     - 67.5, 38.0 mV
     - slicer deck in the model bench, schematic
   * - slicer hysteresis, over three mismatch samples and nominal
     - 5.5 mV
     - 30.3 mV
     - 35.3 mV
     - slicer deck in the model bench; the minimum is a mismatch sample at ff_hot
   * - least detector current step that trips the slicer through bb_amp, without the hold-edge step
     - 0.062 uA
     - 0.088 uA
     - 0.122 uA
     - slicer deck in the model bench, schematic: an ideal detector sink. In the macro, 1 us after hold, the step
       left by the hold edge (next row) adds to it
   * - step left at the slicer input 1 us after hold
     - -23.4 mV
     - -20.4 mV
     - -14.1 mV
     - hold_edge deck in the model bench, extracted
   * - loop lock from power-up (low-power, boosted)
     - 12.9 us
     - 13.0 us
     - 13.7 us
     - startup bench, extracted
   * - detector current drift over 100 us of hold at 85 C
     - 0.16%
     - 0.29%
     - 0.53%
     - hold bench, extracted
   * - held base bias read at atest, low-power
     - 648 mV
     - 726 mV
     - 788 mV
     - decode bench, tester's procedure through the pins, extracted
   * - baseband transimpedance seen at atest
     - 219 kOhm
     - 357 kOhm
     - 551 kOhm
     - decode bench as above, 50 nA step 4 us after atest_sel falls; 331 to 421 kOhm over five mismatch samples
   * - test-mode prediction error at -30 dBm, low-power
     - 0.04 dB
     - 0.44 dB
     - 0.69 dB
     - decode bench as above; 0.20 to 1.03 dB over five mismatch samples at tt on the analog level
   * - iref delivered by a PMOS mirror from vdd, at -20 and 85 C
     - -1.73%
     - -1.38, -0.47%
     - -0.16%
     - iref_source bench, schematic
   * - control logic
     - 18 cells
     -
     -
     - flow bench: routed with no violation, setup and hold margins 1.88 and 1.90 ns at the slow and fast corners
       with a 5% derate
   * - delay of trk behind det1 or det4 when hold falls after a mode change
     - 203 ps
     - 310 ps
     - 535 ps
     - hold_fall bench, the logic's transistors; trk never pulses

The results of every row at every corner, and the crossings of the ranges, are in the README and
`doc/crossings.rst`.

Detector response
-----------------

.. image:: dic_tt.png

The model's detector current change against input power at tt in both modes, with transistor points of the RF path
with the extracted core (`make model-sweep`, which also plots ss_cold and ff_hot in build/). In boosted mode the
change stops at the collector's ceiling above about -35 dBm, where vdet falls to V_sat. The model takes the slope
of ln(I_c) against the base voltage, the base-bias network's drop and the ceiling from DC runs, the gain to the
base from an AC run at the carrier and the capacitance at vdet from its impedance. The records of the sweep at every
corner are in `doc/model_records.rst`.

Bias loop lock
--------------

.. image:: loop_lock.png

The detector current from the supply ramp at tt in both wake modes, with the 2% band around its final value
(`make loop-lock`).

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
extracted (wake bench in run F (commit 425819d), about 11 carrier points a cycle). vdet1 falls by the detector current
change through R_sh, the baseband clips, and dout stays high for the burst and the slicer's release. The dip 0.1 us
after hold is the step that the hold edge leaves in the baseband. The plot is made by `doc/plot_wake.py` from the
bench's waveform file (`make wake` makes the same plot in build/wake.png).

Pattern through the test path
-----------------------------

.. image:: decode_tt.png

The pattern 1011 injected through itest at the detector current change of a -30 dBm burst in low-power mode, at tt
with det_core extracted (`make decode`, a single decode run of about ten minutes). The baseband dips for about
0.5 us after the hold edge and is back within 20 mV of its tracking level when the pattern starts 1 us after it.
After each '1' the clipped baseband overshoots below its baseline, which the slicer's hysteresis rides out.
