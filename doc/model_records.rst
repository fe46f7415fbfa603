Model records
=============

These records are too long for CI. They come from `make model-sweep` and from the former `make model-halving` (removed
when the model bench lost its carrier bursts; `make convergence` now halves decode's step), run by hand on the code of
commit 41d389e with the model bench's runs of that code at the three corners (`signoff sim` of the model bench, `-j 3
--samples 0`). Both are runs of the extracted core in the RF path with the bias generator, at 32 carrier points a
cycle unless a line says otherwise.

Detector current change against input power
--------------------------------------------

The model's change is the mean over the last 10 ns of a 30 ns burst, from its parameters at each corner. The
transistor points add bursts at -60 to -10 dBm to the model bench's own at -50 and -30 dBm. The model's curve from
-70 to -10 dBm in 1 dB steps is in build/model_sweep/CORNER.csv, and its plot at tt is `doc/dic_tt.png`.

The model holds within 1.2 dB up to -30 dBm in low-power mode and up to -40 dBm in boosted mode, and within
0.4 dB at -50 dBm and below. At -15 dBm in low-power mode and at -20 and -10 dBm in boosted mode the transistors
draw 0.4 to 2.1 dB more than the model, which stops at the largest collector current of the DC sweep. Where the
extra current comes from in the burst was not traced. Four points miss 1.5 dB: low-power at -15 dBm at ss_cold
(2.07 dB) and boosted at -10 dBm at tt, ss_cold and ff_hot (1.62, 1.51 and 1.54 dB). No row is set there,
because the specification compares the model at -30 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Input (dBm)
     - Model (uA)
     - Transistors (uA)
     - Error (dB)
   * - tt
     - lp
     - -50
     - 0.1346
     - 0.1315
     - 0.20
   * - tt
     - lp
     - -30
     - 15.78
     - 15.1
     - 0.38
   * - tt
     - lp
     - -15
     - 59.67
     - 68.17
     - 1.16
   * - tt
     - boost
     - -60
     - 0.1561
     - 0.1531
     - 0.17
   * - tt
     - boost
     - -50
     - 1.588
     - 1.523
     - 0.36
   * - tt
     - boost
     - -40
     - 18.77
     - 16.41
     - 1.17
   * - tt
     - boost
     - -30
     - 59.67
     - 59.16
     - 0.07
   * - tt
     - boost
     - -20
     - 59.67
     - 66.46
     - 0.94
   * - tt
     - boost
     - -10
     - 59.67
     - 71.91
     - 1.62
   * - ss_cold
     - lp
     - -50
     - 0.2141
     - 0.2064
     - 0.32
   * - ss_cold
     - lp
     - -30
     - 27.65
     - 24.84
     - 0.93
   * - ss_cold
     - lp
     - -15
     - 45.64
     - 57.92
     - 2.07
   * - ss_cold
     - boost
     - -60
     - 0.1099
     - 0.109
     - 0.07
   * - ss_cold
     - boost
     - -50
     - 1.112
     - 1.062
     - 0.40
   * - ss_cold
     - boost
     - -40
     - 12.55
     - 11
     - 1.14
   * - ss_cold
     - boost
     - -30
     - 45.64
     - 44.95
     - 0.13
   * - ss_cold
     - boost
     - -20
     - 45.64
     - 49.96
     - 0.79
   * - ss_cold
     - boost
     - -10
     - 45.64
     - 54.32
     - 1.51
   * - ff_hot
     - lp
     - -50
     - 0.07862
     - 0.07765
     - 0.11
   * - ff_hot
     - lp
     - -30
     - 8.617
     - 8.47
     - 0.15
   * - ff_hot
     - lp
     - -15
     - 76.87
     - 80.26
     - 0.37
   * - ff_hot
     - boost
     - -60
     - 0.2117
     - 0.2086
     - 0.13
   * - ff_hot
     - boost
     - -50
     - 2.165
     - 2.085
     - 0.33
   * - ff_hot
     - boost
     - -40
     - 27.02
     - 23.58
     - 1.18
   * - ff_hot
     - boost
     - -30
     - 76.86
     - 76.46
     - 0.05
   * - ff_hot
     - boost
     - -20
     - 76.86
     - 86.95
     - 1.07
   * - ff_hot
     - boost
     - -10
     - 76.86
     - 91.81
     - 1.54

Halving the carrier step
------------------------

The model bench's bursts run at a step of at most 1/32 of a carrier cycle. At tt the same bursts at 1/64 moved the
transistors' detector current change by 0.084 dB in low-power mode at -30 dBm (15.098 to 14.954 uA), 0.122 dB in
boosted mode at -30 dBm (59.160 to 59.995 uA) and 0.141 dB in boosted mode at -50 dBm (1.5225 to 1.5475 uA), against
0.2 dB (`benches/model.py --halved` at tt, the command of the former `make model-halving`, 24 minutes of CPU for the whole
bench with both steps).
