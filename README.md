# bugwake

bugwake is a 24.125 GHz OOK wake-up receiver hard macro for IHP SG13G2. It adds no antenna, switch or matching
network to the radio, because it reuses the four common-emitter npn13G2 stages of the receive LNA. Stage 1 or stage
4 becomes a square-law envelope detector when its PMOS supply switch opens and an rppd shunt carries its collector
current. A bias loop tracks and then holds the detector current, and a capacitively coupled baseband amplifier and a
hysteretic slicer turn the shunt voltage into bits on `dout`.

```
 rfin - match - [det_core 1] - coil - [lna_stage 2] - coil - [lna_stage 3] - coil - [det_core 4] - match - rfout
                    | vdet1, vrep1                                                       | vdet4, vrep4
                    +-------------------------------+------------------------------------+
                         test_path - inject --------+
                                         bias_loop (OTA) - vint -> hold T-switch of the detecting det_core
                                         bb_amp - slicer - dout
 iref - bias_gen - all biases        mode, test_en, atest_sel, hold, rst_n - wurx_ctrl - every switch
 itest - test_path - atest (buffered baseband output or held base bias)
```

The technique follows "A 0.015-mm² 60-GHz Reconfigurable Wake-Up Receiver by Reusing Multi-Stage LNAs" (R. Wu et
al.), Section II. The datasheet is `doc/datasheet.rst`, the review of the plan `doc/design_review.rst` and the design
failures met on the way `doc/design_notes.rst`.

## Modes

| mode[1:0] | name | stage 1 | stages 2, 3 | stage 4 | loop, baseband, slicer |
|---|---|---|---|---|---|
| 00 | off | off | off | off | off |
| 01 | low-power | detects at 20 uA | off | off | on, on stage 1 |
| 10 | boosted | amplifies at 2 mA | amplify | detects at 20 uA | on, on stage 4 |
| 11 | LNA | amplifies | amplify | amplifies | off |

`rst_n` low forces the off state. Mode, `test_en` and `atest_sel` are latched while `hold` is low, so a change
during hold takes effect at the next tracking phase.

## Results

Every figure below is from the schematic with estimated wire loads, because the detector stage is not drawn yet. Two
runs made them. Run A is `.ci/run` (the whole `signoff run`) on a clean clone of commit 047c6e4. Run B is
`signoff sim signoff/bugwake.toml BENCH --corner C` on commit 67b8ee4, which gave the control logic its netlist as
schematic after run A could not start the multi-corner whole-circuit rows (decode and startup). The two commits differ
only in that setting and in these records. The mismatch rows run five fixed-seed samples at tt, and the hold row runs
at 85 C at every corner.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| lna_gain | lna | at least 14 dB | 24.8 | 23.3 | 24.6 | met (A) |
| lna_stability | lna | mu at least 1 | 2.29 | 2.17 | 2.42 | met (A) |
| lna_stability_boost (own) | lna | mu at least 1 | 1.86 | 1.75 | 2.00 | met (A) |
| decode_lp | decode | 0 errors | 0 | 0 | 0 | met (B) |
| decode_boost | decode | 0 errors | 0, 0 | 0, 0 | 0, 0 | met (B; -30, -15 dBm) |
| decode_sens | decode | 0 errors | 0 | 0 | 0 | met (B) |
| decode_lp_mismatch | decode | 0 errors in every sample | 0 in 5 samples | | | met (A) |
| decode_sens_mismatch (own) | decode | mean errors at most 0.2 | 0 in 5 samples | | | met (A) |
| hold_droop | hold | at most 10% | 0.25, 0.25 | 0.10, 0.10 | 0.53, 0.53 | met (A; low-power, boosted) |
| idd_lp | power | at most 100 uA | 58.3 | | | met (A) |
| power_boost | power | at most 24 mW | 8.58 | | | met (A) |
| responsivity_lp | responsivity | at most 2 dB | 0.10 | 0.49 | 0.26 | met (A) |
| wake_rf | wake | 0 errors | 0 | | | met (A) |
| loop_stability | loop | at least 45 deg | 62.2, 62.2 | 77.4, 77.4 | 59.1, 59.1 | met (A; low-power, boosted) |
| bbamp_stability | bbamp | at least 45 deg | 80.9 | 82.6 | 78.7 | met (A) |
| atest_stability | atest | at least 45 deg | 60.8, 59.4 | 64.1, 62.0 | 57.7, 57.7 | met (A; atest_sel 0, 1) |
| biasgen_stability | biasgen | at least 45 deg | 67.9 | 82.5 | 60.6 | met (A) |
| loop_startup | startup | at most 20 us | 14.07, 14.05 | 14.13, 14.08 | 15.33, 15.30 | met (B; low-power, boosted) |
| sens_boost, sens_lp (stretch), model_agreement_lp, model_agreement_boost | model | | | | | pending: the model bench is not built |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold | logic, flow | | | | | pending: the logic bench and flow are not built |

Other figures at tt: detector current 22.3 uA, and a detector current change of 11.5 uA at -30 dBm in low-power mode
and 2.2 uA at -50 dBm in boosted mode (decode bench, run B). The change at -50 dBm spreads from 1.4 to 3.8 uA over the
five mismatch samples (run A). Further figures at tt are in the datasheet.

### CPU time at tt

Each figure is the CPU time of one ngspice run at tt, from `time` around `signoff sim` or from the start and end of
the run in run A, on an 8-core machine shared with other runs. The plan budgeted 5 ms a whole-circuit step. The
circuit needs about 20 ms (see the design notes), so the carrier benches are three to four times the plan and CI runs
for an hour to an hour and a half, well past its 30 minute aim. The wake run alone takes an hour, and in a run of the
final commit signoff had not started it 15 minutes in, behind the decode runs.

| bench | scope | runs in CI | CPU a run at tt |
|---|---|---|---|
| wake | whole circuit, 300 ns burst (trapezoidal, 23 points a cycle) | 1 | 59 min |
| decode | whole circuit, 30 ns burst and the pattern | 22 | 7.5 min (low-power, -30 dBm, machine idle) to about 23 min (boosted, -15 dBm, machine shared), 15 min on average |
| responsivity | detector chain, loop, baseband and test path, 30 ns burst at 46 points a cycle | 3 | 10 to 12 min |
| power | whole circuit, 60 us | 1 | 39 s |
| startup | whole circuit, 45 us | 6 | 20 s |
| hold | detector stages, loop, baseband and test path, 105 us at 85 C | 6 | 32 s |
| lna | LNA chain and bias generator, S-parameters in two modes | 3 | 5 s |
| bbamp, biasgen, loop, atest | block AC analyses | 3, 3, 6, 6 | 2 to 4 s |
| bad_inputs | whole circuit, six transients (no row, run by hand) | 0 | 70 s |

The open items, each with its reason, are in `signoff/pending`.

## Quick start

On a machine with the tools below, from a clone:

```
make wake    # the main job: a real 300 ns burst at -30 dBm through the whole circuit at tt, plot in build/wake.png
make test    # pytest of the model package and of the measurement code
```

The wake run takes about an hour of one core. The first command also installs the Python packages of
`requirements.txt` and builds the logic netlist.

`make bench BENCH=decode CORNER=ss_cold` runs one bench at one corner, `make signoff` the whole sign-off, and
`make ci` what CI runs (`.ci/run` installs the packages first and then calls `make ci`).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the IHP SG13G2 PDK (`PDK_ROOT`) | every simulation |
| Yosys | synthesis of `rtl/wurx_ctrl.sv` to the kit's standard cells |
| Python 3 with numpy, scipy, matplotlib and pytest | the model package `model/bugwake_model`, the measurement code `benches/post.py` and the plots |

`signoff run signoff/bugwake.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `lna_chain` and `wurx_top`, which wire them |
| `rtl/`, `flow/` | the control logic and the script that maps it to a netlist of kit cells (`make logic`) |
| `benches/` | ngspice decks, one a question, and `post.py`, which turns their waveforms into figures |
| `model/` | the Python model `bugwake_model` |
| `signoff/` | `bugwake.toml`, the copy of the locked limits and the pending list |
| `tests/` | pytest tests of the project's own code |
| `doc/` | datasheet, design review, design notes and plots |
