Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who had no part in it and who read only the
specification, the plan and the locked limits. They worked by hand calculation with the kit's model cards and ran no
simulation. A second reading of the plan added two cases (S1 and S2) after the first cut was under way. The table
keeps each failing case, what was done about it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - In hold the OTA runs open loop, so a received '1' drives its output to a rail. A plain NMOS hold switch then
       sits at zero gate drive with 0.35 V across it and leaks about 8 mV onto 9 pF in 50 us at ff_hot, about 20% of
       the detector current. A quiet hold bench never shows it.
     - serious
     - Hold T-switch in det_core whose middle node is tied to a guard follower of the held voltage in hold. The hold
       bench repeats 1011 through the test path for the whole 100 us.
     - hold_droop (bench hold, 85 C, every process and supply corner)
   * - R2
     - The hold node sits near 0.15 V at ss_cold, below the output floor of a five-transistor OTA, so the loop could
       not lock.
     - serious
     - OTA output stage that reaches 0.1 V, wide PMOS follower, hold switch sized to pass the OTA current at ss_cold
       with 1.08 V on its gate.
     - loop_startup and decode at ss_cold
   * - R3
     - The CPU budget left out the control logic, which adds 150 to 250 PSP devices to every whole-circuit step.
     - serious
     - Logic held to at most 30 cells, whole-circuit step cost measured on the first assembled deck, 300 ns burst in
       the wake bench, block benches where a row concerns a block.
     - CPU time of each bench in the results table of the README
   * - R4
     - The atest buffer (an op-amp follower into a pad) and the beta helper of the bias generator are feedback loops
       with no stability row.
     - serious
     - Rows atest_stability (both atest_sel settings, 10 pF on the pin) and biasgen_stability.
     - atest_stability, biasgen_stability
   * - R5
     - Kind models runs no DRC, LVS or extraction, so the drawn core would never be judged.
     - serious
     - The drawn det_core gets its own configuration of kind analog with its layout key in bugwake.toml.
     - pending until the core is drawn (det_core-layout)
   * - R6
     - A 20 kHz coupling high-pass droops the '11' of 1011 by 22%, and the spread of rhigh and cmim puts ff_hot at
       1.7 times the typical corner frequency.
     - moderate
     - Coupling high-pass at most 12 kHz at ff_hot (RC of at least 20 us at tt). The slicer's upper trip is set
       against the drooped last bit.
     - decode_boost at ff_hot, decode_lp
   * - R7
     - While they are pre-charged the baseband coupling caps hang on vdet and pull the loop's second pole down to
       0.83 MHz at ss_cold, against a 0.92 MHz unity-gain frequency.
     - moderate
     - C_hold near 20 pF and g_m near 3 uS keep unity gain below 0.5 MHz. The loop bench runs with bb_amp attached and
       pre-charging.
     - loop_stability
   * - R8
     - The base is voltage-driven at baseband, so follower noise adds straight to the detector's 3.3 nV/rtHz. A
       2 uA follower limits low-power sensitivity near -45 dBm.
     - moderate
     - Follower at 8 uA, wide and long, with a cmim at its output, R_b at most 2 kOhm, coupling caps of at least
       4 pF.
     - sens_lp (stretch) and sens_boost, pending with the model bench
   * - R9
     - With test_en high while tracking, the pedestal flows in R_sh and the loop lowers I_c by the pedestal, so a
       test-mode prediction would describe a detector that normal mode never runs.
     - moderate
     - A 0.5 uA pedestal, added back by the model. The RF side of the responsivity row is taken with test_en low.
     - responsivity_lp
   * - R10
     - A mode pin change during hold left stage 4 with an empty hold capacitor, and raising test_en in hold stepped
       vdet into a false '1'.
     - moderate
     - wurx_ctrl latches mode, test_en and atest_sel while hold is low.
     - power bench (mode pins change during hold), logic_bench when built
   * - R11
     - At 20 points a carrier cycle the trapezoidal rule detunes each Q = 15 tank by 0.26 dB, up to 2 dB through four
       tanks, against the 1.5 dB agreement row.
     - moderate
     - At least 40 points a cycle in bursts whose figure is compared with the model. The decks print their points
       per cycle.
     - model_agreement_boost, pending with the model bench
   * - R12
     - A 250 ns carrier costs 6 minutes at the plan's own step rate, not 4.
     - minor
     - Responsivity is a block bench of about 100 devices.
     - CPU time of the responsivity bench
   * - S1
     - Only the amplifier input is AC-coupled, so its own offset reaches the slicer at full gain. At -50 dBm in boosted
       mode the drooped last bit is about 2.8 mV at vdet, and an opposing offset of just over 1 mV loses it. The only
       mismatch row runs low-power mode at -30 dBm, where the signal is four times larger.
     - serious
     - bb_amp stores its own offset on 1 pF capacitors between amplifier and slicer, whose slicer side is reset to
       the common-mode reference while tracking and released with the pre-charge. The own row decode_sens_mismatch
       decodes at the -50 dBm current change over five fixed-seed mismatch samples.
     - decode_sens_mismatch (own row)
   * - S2
     - The stability factor is checked only in LNA mode. In boosted mode stage 4 runs at 20 uA and hardly loads stage
       3, whose tank is then damped mainly by its coil, so mu in LNA mode proves nothing about boosted mode.
     - moderate
     - The lna bench also finds mu from 1 to 100 GHz in boosted mode, with the bias loop's hold drive found by a DC
       search so that stage 4 runs at its detecting current. The interstage bench finds the real part of the
       driving-point impedance at c1, b2, c2, b3, c3 and b4 in boosted mode, with rfin and rfout open, shorted and
       at 50 ohm; its least value is about 4.3 ohm at every corner and crossing.
     - lna_stability_boost and interstage_stability_boost (own rows)

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was reviewed as built (cases D1 to D9), from its netlists, a whole sign-off run and short benches run
at the crossings of the specification's ranges. The plan was then revised and read once more (cases E1 to E7).
Run H is the final CI run of this round (README), and the crossings are in `doc/crossings.rst`.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - A whole sign-off run took about 430 CPU-minutes, mostly the carrier steps of decode on the whole circuit.
     - serious
     - decode's corner runs measure the burst on the analog level without the logic and inject the pattern into
       the whole circuit. Benches whose figures no model is compared with run the trapezoidal rule, and halving the
       step moves each figure that the model is compared with by less than 0.2 dB (`make convergence`). wake's
       burst, which only decodes, runs at the default trtol, about 8 points a cycle. With the bench merge of G11
       the whole CI run took 116 CPU-minutes.
     - CPU table of the README (run I)
   * - D2
     - The beta helper of bias_gen had 34 deg of phase margin at ff, -20 C, 1.32 V.
     - serious
     - A 2 kOhm rppd in series with the 4 pF compensation capacitor adds a zero near 20 MHz. The least margin is
       78.7 deg, at ff, 1.32 V, -20 C with bcs passives (biasgen_stability_temp at ff_hot, run H).
     - biasgen_stability and biasgen_stability_temp (own row, -20 and 85 C at every corner)
   * - D3
     - LNA-mode gain fell from 27.8 dB at -20 C to 21.1 dB at 85 C at tt, and to 16.8 dB at ss, 85 C, 1.08 V, because
       the stages ran at a constant current.
     - moderate
     - A delta-V_BE core sets the beta helper's target, so the stage current rises with absolute temperature (1.75,
       2.03 and 2.35 mA at -20, 27 and 85 C at tt). On the extracted core the gain at tt is 24.1 dB at -20 C and
       21.7 dB at 85 C, and at ss, 85 C, 1.08 V it is 16.3 dB (lna_gain_temp, run H); the first cut's figures were
       on the schematic core, which gives about 1.8 dB more at tt.
     - lna_gain_temp, lna_bias_startup_boost, lna_bias_startup_lna and biasgen_startup (own rows)
   * - D4
     - In the wake run at tt the hold edge left the baseband 17 mV below its tracking level 1 us later, so the slicer
       needed 62 mV against its 45 mV shift.
     - minor
     - The model bench runs the analog level through tracking and hold at each corner (hold_edge deck) and adds the
       step, referred to detector current by the chain's transimpedance, to the slicer's threshold before it finds
       the sensitivity. The step is -14.1 to -23.4 mV (0.020 to 0.029 uA), against a trip of 0.062 to 0.122 uA.
     - sens_boost and sens_lp (model bench, run H)
   * - D5
     - The detector current settled at 22.3 to 23.9 uA against 20 uA, because every weak-inversion vbn copy ran
       13% high by DIBL.
     - minor
     - Three of the four vbn reference units sit under a cascode like the replica switch, so their drains sit where
       the copies' drains sit. I_c0 is 20.3 to 20.7 uA at the three corners (decode bench, run H).
     - startup (ic_final_ua), detector_current_spread (own row)
   * - D6
     - decode_sens_mismatch allowed a mean of 0.2 errors though every sample decoded.
     - minor
     - Every sample must decode with no error.
     - decode_sens_mismatch (own row)
   * - D7
     - The datasheet's slicer trips came from a deck that was not in the repository.
     - minor
     - benches/slicer.sp drives the slicer from bb_amp's own outputs with a slow sweep for its trips and finds the
       least detector current step that trips dout after hold by bisection. The model bench runs it at each corner
       and on three fixed-seed mismatch samples, and the datasheet's trips (64.7 and 33.9 mV at tt) name it.
     - model bench (upper_trip_mv, lower_trip_mv, slicer_trip_ua, run H)
   * - D8
     - The test buffer's loop gain reading the baseband was 19.7 dB at ss, 85 C, 1.08 V.
     - minor
     - The bench left bb_amp in hold, so the baseband floated at 0.85 V against its 0.56 V pre-charge level there.
       The bench now tracks, and the buffer's loads are wider and shorter, so its input pair keeps headroom up to
       0.9 V at that crossing.
     - atest_gain and atest_gain_hot_low (own rows)
   * - D9
     - The control-pin block stood in five decks and wurx_top's wiring in the responsivity deck.
     - minor
     - One control-pin subcircuit in `benches/pins.sp`, and wurx_top split into wurx_analog (every analog block
       and its wire loads) and the logic, so responsivity instantiates wurx_analog.
     - reading of the decks
   * - E1
     - A split decode would test a mismatch sample at a current change drawn from another netlist.
     - serious
     - Mismatch samples keep the burst and the pattern in one whole-circuit deck. Only corner runs split.
     - decode_lp_mismatch, decode_sens_mismatch
   * - E2
     - The plan's CPU budget did not close, and wake's 300 ns burst cannot run in 20 minutes.
     - serious
     - At most 200 CPU-minutes with the planted faults, every run within 20 minutes except wake, which may take 45.
       wake keeps its 300 ns burst, so it sets CI's wall time above the 30-minute aim. Every run now ends within
       its time (20 minutes, and 45 for wake); the total does not, which stands in the pending list (ci-cpu).
     - CPU table of the README (run H)
   * - E3
     - In boosted mode at -30 dBm the collector node collapses, so a model of Bessel response, base gain and noise
       alone is far off, and the row hardly sees the gain.
     - serious
     - The model carries the collector's ceiling, taken as the largest collector current of a DC sweep of the hold
       drive (80.2 uA at tt, with vdet at 13 mV), and the capacitance at vdet from its impedance, and integrates vdet
       over the burst. The boosted change at -30 dBm agrees within 0.05 to 0.13 dB. The own row
       model_agreement_boost_low compares the change at -50 dBm, where it follows the gain (0.33 to 0.40 dB). The
       planted fault interstage_cap_side cuts the boosted base gain from 7.40 to 0.57 and moves the boosted
       sensitivity from -60.3 to -38.0 dBm in a scratch run at tt, past its limit of -50 dBm.
     - model_agreement_boost, model_agreement_boost_low (own row) and the fault interstage_cap_side (run H)
   * - E4
     - One MIM device may not exceed 5625 um2, and C_hold was 13456 um2 and C_base 6724 um2.
     - serious
     - C_hold is four adjacent 58 x 58 um units and C_base two.
     - DRC of the det_core configuration (run H)
   * - E5
     - The stock flow buffers every port (37 cells against 30), and slack of the asynchronous mode pins against
       invented input delays means nothing.
     - moderate
     - The flow runs with DONT_BUFFER_PORTS on the gate netlist that the decks simulate, with no clock tree and no
       repair, and checks that the routed cells equal it (17 cells). hold is the latches' clock. The mode pins,
       test_en, atest_sel and the rise of rst_n are asynchronous to it and must be stable from 2 ns before its rising
       edge to 2 ns after, a rule that the datasheet states. That window is written as input delays, so the setup
       and hold slacks (1.90 ns each) are the margins on it. The outputs drive analog switches and carry no
       invented output delay. The flow prints 8 timed endpoints (the four latch inputs and their resets).
     - logic_route, logic_setup, logic_hold (flow bench, run H)
   * - E6
     - A dead temperature-tracking LNA bias would pass every row, because stage 4 is biased from the hold node.
     - moderate
     - The stage_startup bench reads stage 2's collector current in boosted and LNA mode after a supply ramp and
       after a mode change, at -20 and 85 C.
     - lna_bias_startup_boost and lna_bias_startup_lna (own rows)
   * - E7
     - The wire loads on b1, c1, b4 and c4 model routing outside det_core, and dropping them would cost 4.3 dB of
       detector current.
     - moderate
     - They stay. det_core had no estimated loads inside it, so the extraction adds to the schematic's loads.
     - lna, decode (run H)

Review of the complete design
-----------------------------

The complete design was reviewed as built at commit 5939347, from its netlists, benches, model, logic, flow and
layout script, with one model bench and small scratch decks run at tt and ff_hot and a whole `.ci/run` repeated.
The table keeps the cases that this round closed. The others (G1 to G4, G6 to G8, G12 and G13: noise and threshold,
supply ripple, the baseband's feedback, the test buffer's load, the model's ceiling, the RF return of det_core and
the repeated pattern) are open and listed under open findings in `doc/design_notes.rst`.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G5
     - The model read 12 dB SNR as 20 log of the change over sigma, a change of 3.98 sigma, where the reference
       paper's average signal power over noise power needs 5.63 sigma with equal ones and zeros.
     - moderate
     - The model's SNR is the average signal power over the noise power in 1 MHz. The SNR point moved by 1.5 dB in
       input power and now sets the boosted sensitivity at tt and ss_cold. The sensitivity at a bit-error rate with
       the slicer's threshold is not built yet.
     - sens_boost, sens_lp (model bench, run I), tests/test_model_stage.py
   * - G9
     - The tester's procedure reads the held bias and then the baseband step in one hold, but wurx_ctrl latched
       atest_sel in hold, so the responsivity bench drove the internal asel net instead of the pin.
     - serious
     - atest_sel passes through wurx_ctrl unlatched to the test multiplexer, and mode and test_en stay latched. The
       decode bench runs the procedure through the pins on the whole circuit at -30 dBm in low-power mode, in a
       second hold after the pattern, because 8 us after a -30 dBm pattern the baseband is still recovering
       through its coupling and reads a step about six times too small. The responsivity bench is gone.
     - responsivity_lp (decode bench, run I), logic_bench
   * - G10
     - With low-power mode held, the pins moved to 11 and hold falling, trk was high for 0.56 ns before the latched
       mode dropped wake.
     - minor
     - trk is two nand3b cells and an a21oi instantiated in the RTL, each term the latched det1 or det4 with the
       pins of its own mode, so trk rises only after the newly latched det1 or det4 and never for 00 or 11. A
       transistor deck of the logic netlist with the bench's pin drivers gives no pulse at any corner (565, 923
       and 401 ps with the former trk), and trk rises 310, 535 and 203 ps after det1 or det4 at tt, ss_cold and ff_hot.
     - hold_fall_trk_pulse and hold_fall_trk_order (own rows, hold_fall bench, run I)
   * - G11
     - CI would take about 165 minutes on 2 cores. The same 30 ns burst ran in decode, the model bench and the
       responsivity bench at each corner, and the fault aimed at the model reran 33 CPU-minutes of bursts.
     - serious
     - decode is the bench of one input power. Its burst on the analog level is the figure that the model is
       compared with and that the tester's prediction is held to, and its samples run on the analog level in one
       netlist. The model bench keeps no carrier (1.5 to 1.8 CPU-minutes a corner), so its fault reruns minutes.
       The whole CI run took 116 CPU-minutes and 20.6 minutes on 8 cores, about 190 at run H's machine speed.
     - CPU table of the README (run I)

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The itest row allowed over 1 pF at the pin and pedestals below 0.5 uA, failing decode at ss_cold; the least
       tripping step omitted the hold-edge step.
     - minor
     - Both rows narrowed to their benches.
     - decode, slicer deck (run L)
