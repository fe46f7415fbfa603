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
     - Pedestal at most 1 uA, added back by the model. The RF side of the responsivity row is taken with test_en low.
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
       search so that stage 4 runs at its detecting current. Stability at each interstage node is not checked yet and
       stands in the pending list.
     - lna_stability_boost (own row)
