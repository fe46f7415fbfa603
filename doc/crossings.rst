Crossings
=========

The corners of the sign-off run tie process, supply, temperature and passives together (tt, ss_cold, ff_hot).
The specification's ranges also allow their crossings, so each block's shortest bench was run once at four of
them with `make crossings`, which runs `signoff sim benches/crossings.toml BENCH --corner C` and writes
`build/crossings.md`. These runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

A row with its own `at` keeps it, so hold_droop runs at 85 C and the temperature-end rows at -20 and 85 C at each
crossing. Mismatch rows are left out.

Results
-------

The block benches ran on commit 4a8c424's circuits, the hold and startup benches on the same circuits. The figure
is the worst of the row's values at that crossing.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - Row
     - ss_hot_low
     - ff_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
   * - lna (det_core extracted, lna_stage, coil)
     - lna_gain, lna_gain_temp (dB, at least 14)
     - 16.3
     - 27.2
     - 27.1
     - 16.6
   * - lna
     - lna_stability, lna_stability_boost (at least 1)
     - 1.69
     - 1.94
     - 1.94
     - 1.69
   * - interstage
     - interstage_stability_boost (ohm, at least 0)
     - 4.30
     - 4.28
     - 4.28
     - 4.30
   * - loop (bias_loop)
     - loop_stability (deg, at least 45)
     - 67.4
     - 59.6
     - 75.1
     - 64.4
   * - biasgen (bias_gen)
     - biasgen_stability, biasgen_stability_temp (deg, at least 45)
     - 100.6
     - 78.7
     - 99.7
     - 96.5
   * - biasgen
     - biasgen_stage_current (mA, at least 1.2)
     - 1.54
     - 1.98
     - 2.01
     - 1.53
   * - biasgen
     - biasgen_ptat_loop (at most 0.5), biasgen_startup (%, at most 2)
     - 0.33, 0.0002
     - 0.32, 0.0002
     - 0.33, 0.0001
     - 0.32, 0.0003
   * - bbamp (bb_amp)
     - bbamp_stability (deg, at least 45)
     - 81.8
     - 79.8
     - 78.9
     - 82.7
   * - atest (test_path)
     - atest_stability (deg, at least 45)
     - 73.5
     - 68.2
     - 67.6
     - 73.6
   * - atest
     - atest_gain (dB, at least 40)
     - 61.8
     - 65.9
     - 66.0
     - 61.3
   * - hold (det_core extracted, bias_loop)
     - hold_droop (%, at most 10, at 85 C)
     - 0.16
     - 0.53
     - 0.18
     - 0.42
   * - startup (whole circuit)
     - loop_startup (us, at most 20)
     - 14.3
     - 14.6
     - 10.0 (9.97 low-power, 9.96 boosted, after the ramp fix below)
     - 20.6 before the fix below, 17.3 after

Failures
--------

- **loop_startup at ff_passives_wcs, 20.6 us.** The lock time grew from 15.3 to 18.7 us at ff_hot when the vbn copies
  came down to their design currents, because the OTA's 1 uA tail sets how fast the hold node slews, and with wcs
  resistors the loop needed 20.6 us. The OTA now has two tail units and two units in each fold source. It then locked
  in 17.3 us at this crossing and 12.9 us at ff_hot, with a loop phase margin of at least 59.7 deg at tt, ss_cold,
  ff_hot and the two process crossings. No row of the sign-off run can hold this case, because the passives corner
  is not a parameter that `at` can set, so loop_startup at ff_hot carries it.
- **startup at ss_passives_bcs in boosted mode did not run.** ngspice stopped with "timestep too small" at 0.45 us of
  the supply ramp, at the npn of stage 4, whose self-heating met a NaN while stage 4 carried well under 1 nA. The same
  stop then showed in the CI run of commit da64c33 at tt and ss_cold, -20 C (stage_startup) and in one decode mismatch
  sample. One long step of the ramp while the supply passed 0.3 to 0.5 V caused it: with 5 or 10 ns bounds, or with
  the ramp drawn as 20 straight segments whose corners cut the step, the run goes through. The benches' supply now has
  the 20 segments (benches/pins.sp). `signoff sim benches/crossings.toml startup --corner ss_passives_bcs`, on the
  circuits and benches of commit 1ac5a04, then locked in 9.97 us in low-power and 9.96 us in boosted mode, and
  detector_current_spread there was 0.060 (sigma/mean of 5 samples, at most 0.1).
