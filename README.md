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

`rst_n` low forces the off state. Mode and `test_en` are latched while `hold` is low, so a change during hold takes
effect at the next tracking phase. `atest_sel` only steers the test multiplexer and passes unlatched, so a tester can
read the held bias and then the baseband output within one hold.

## Results

Run I is `.ci/run` on a clean clone of commit 6217457 with an empty HOME: pytest (247 tests passed) and both
configurations of `signoff run`, with their planted faults, on this 8-core machine with nothing else running. The
netlist column says what each row simulated. "extracted core": det_core, the cell of stages 1 and 4, is its drawn
layout extracted by Magic with capacitance only (each run's `cells.spice` says so), every other block is its
schematic with estimated wire loads, and the control logic is the netlist of kit cells that `make logic` maps it
to; signoff calls these rows "met on the schematic", because the other blocks have no layout. "schematic": no
det_core in the bench. "model, extracted core": a figure of the Python model, whose parameters come from block
simulations with the extracted core at the same corner, or the model against those transistors. "RTL and gate
netlist" and "routed cells": the logic's Icarus benches and its OpenROAD flow, which run once. "logic netlist as
kit-cell transistors": the gate netlist of wurx_ctrl with the kit's cell netlists in ngspice. The mismatch rows run
fixed-seed samples at tt, and the rows with temperatures run at them at each corner. Figures are copied from run
I's `build/signoff/*/spec/values.csv`. The decode bench now makes the agreement and responsivity rows from its own
burst, so those figures differ from run H's. The block benches (lna, hold, loop, bbamp, atest, biasgen,
iref_source, interstage) gave run H's figures. The whole-circuit startup rows moved a little between the two runs,
in which the logic netlist and the bench's control pins changed (detector_current_spread from 0.054 and 0.028 to
0.037 and 0.055 in low-power and boosted mode, loop_startup by at most 0.04 us). The commits after 6217457 change the records (README, `doc/`, `signoff/pending`) and, in 3d52acb, fold the two
header functions of `benches/detector_blocks.py` into one, which pytest covers and which no figure passes through
in a different way.

### det_core configuration (`signoff/det_core.toml`): SIGNOFF PASS in run I

| check | result |
|---|---|
| drc | 0 errors with the kit's maximal deck (density and antenna rules not run, as signoff notes) |
| lvs | match against `circuits/det_core.sp` |
| pex | capacitance only, 883 fF of wiring |
| spec, lna_gain | 23.08 dB at tt, 18.88 at ss_cold, 27.19 at ff_hot (at least 14), extracted core; 24.8 dB at tt with the schematic core (det_core configuration on commit 3b2e2e6) |
| faults | replica_link_via (the Metal3 links of the replica resistor keep one Via2 each, so R_rep is cut in three; built by `make layout`) is caught by LVS |
| area | 259.4 x 227.1 um, 58927 um2 |

### bugwake configuration (`signoff/bugwake.toml`): SIGNOFF PASS in run I

All 42 spec items passed, and so did the lock and the three planted faults. signoff notes that the benches
bad_inputs, convergence, slicer and hold_edge ran in no row; the model bench runs the slicer and hold_edge decks
itself, and the datasheet's slicer and hold-edge figures come from it.

| row | bench | netlist | limit | tt | ss_cold | ff_hot | values | status |
|---|---|---|---|---|---|---|---|---|
| lna_gain | lna | extracted core | at least 14 dB | 23.08 | 18.88 | 27.19 |  | met (run I) |
| lna_stability | lna | extracted core | mu at least 1 | 2.20 | 2.05 | 2.38 |  | met (run I) |
| decode_lp | decode | extracted core | 0 errors | 0 | 0 | 0 |  | met (run I) |
| decode_boost | decode | extracted core | 0 errors | 0, 0 | 0, 0 | 0, 0 | -30, -15 dBm | met (run I) |
| decode_sens | decode | extracted core | 0 errors | 0 | 0 | 0 |  | met (run I) |
| decode_lp_mismatch | decode | extracted core | 0 errors in each of 5 samples | 0, 0, 0, 0, 0 |  |  |  | met (run I) |
| hold_droop | hold | extracted core | at most 10% | 0.290, 0.290 | 0.163, 0.163 | 0.525, 0.525 | low-power, boosted; 85 C | met (run I) |
| idd_lp | power | extracted core | at most 100 uA | 55.58 |  |  |  | met (run I) |
| power_boost | power | extracted core | at most 24 mW | 8.64 |  |  |  | met (run I) |
| responsivity_lp | decode | extracted core | at most 2 dB | 0.444 | 0.694 | 0.038 |  | met (run I) |
| wake_rf | wake | extracted core | 0 errors | 0 |  |  |  | met (run I) |
| loop_stability | loop | extracted core | at least 45 deg | 62.99, 63.00 | 78.06, 78.04 | 60.10, 60.12 | low-power, boosted | met (run I) |
| bbamp_stability | bbamp | schematic | at least 45 deg | 80.92 | 82.64 | 78.69 |  | met (run I) |
| atest_stability | atest | schematic | at least 45 deg | 71.46, 71.41 | 73.72, 74.21 | 68.00, 68.54 | atest_sel 0, 1 | met (run I) |
| biasgen_stability | biasgen | extracted core | at least 45 deg | 96.95 | 103.3 | 92.75 |  | met (run I) |
| loop_startup | startup | extracted core | at most 20 us | 13.03, 12.98 | 13.74, 13.71 | 12.98, 12.91 | low-power, boosted | met (run I) |
| lna_stability_boost (own) | lna | extracted core | mu at least 1 | 1.80 | 1.70 | 1.93 |  | met (run I) |
| interstage_stability_boost (own) | interstage | extracted core | at least 0 ohm | 4.29 | 4.30 | 4.28 |  | met (run I) |
| decode_sens_mismatch (own) | decode | extracted core | 0 errors in each of 5 samples | 0, 0, 0, 0, 0 |  |  |  | met (run I) |
| responsivity_lp_mismatch (own) | decode | extracted core | at most 2 dB in each of 3 samples | 0.201, 0.608, 1.03 |  |  |  | met (run I) |
| detector_current_spread (own) | startup | extracted core | sigma/mean at most 0.1 over 5 samples | 0.037, 0.055 |  |  | low-power, boosted | met (run I) |
| atest_gain (own) | atest | schematic | at least 40 dB | 64.23, 64.33 | 64.46, 64.73 | 63.67, 62.51 | atest_sel 0, 1 | met (run I) |
| atest_gain_hot_low (own) | atest | schematic | at least 40 dB |  | 61.80, 61.95 |  | atest_sel 0, 1; ss at 85 C | met (run I) |
| biasgen_stability_temp (own) | biasgen | extracted core | at least 45 deg | 89.19, 99.95 | 103.3, 100.6 | 78.71, 92.75 | -20, 85 C | met (run I) |
| biasgen_ptat_loop (own) | biasgen | extracted core | at most 0.5 | 0.324, 0.324 | 0.326, 0.325 | 0.323, 0.323 | -20, 85 C | met (run I) |
| biasgen_startup (own) | biasgen | extracted core | at most 2% | 1.6e-04, 2.6e-04 | 1.8e-04, 2.2e-04 | 1.3e-05, 1.7e-04 | -20, 85 C | met (run I) |
| biasgen_stage_current (own) | biasgen | extracted core | at least 1.2 mA | 1.75, 2.35 | 1.54, 2.03 | 1.98, 2.68 | -20, 85 C | met (run I) |
| lna_gain_temp (own) | lna | extracted core | at least 14 dB | 24.05, 21.71 | 18.88, 16.34 | 29.64, 27.19 | -20, 85 C | met (run I) |
| lna_bias_startup_boost (own) | stage_startup | extracted core | 1 to 4 mA | 1.75, 1.75, 2.37, 2.37 | 1.55, 1.55, 2.06, 2.06 | 1.98, 1.98, 2.69, 2.69 | -20 C after the ramp and the mode change, then 85 C | met (run I) |
| lna_bias_startup_lna (own) | stage_startup | extracted core | 1 to 4 mA | 1.75, 2.35 | 1.54, 2.03 | 1.97, 2.68 | -20, 85 C; the ramp and the mode change gave the same value | met (run I) |
| sens_boost | model | model, extracted core | at most -50 dBm | -60.45 | -58.71 | -61.24 |  | met (run I) |
| sens_lp | model | model, extracted core | at most -40 dBm (stretch) | -49.88 | -51.59 | -46.95 |  | met (run I) |
| model_agreement_lp | decode | model, extracted core | at most 1.5 dB | 0.342 | 0.803 | 0.178 |  | met (run I) |
| model_agreement_boost | decode | model, extracted core | at most 1.5 dB | 0.125 | 0.226 | 0.066 |  | met (run I) |
| logic_bench | logic | RTL and gate netlist | 0 failed checks | 0 |  |  | RTL and gate netlist | met (run I) |
| logic_reset | logic | RTL and gate netlist | 0 unknown outputs | 0 |  |  | RTL and gate netlist | met (run I) |
| logic_route | flow | routed cells | 0 violations | 0 |  |  |  | met (run I) |
| logic_setup | flow | routed cells | at least 0 ns | 1.88 |  |  | slow and fast, 5% derate | met (run I) |
| logic_hold | flow | routed cells | at least 0 ns | 1.90 |  |  | slow and fast, 5% derate | met (run I) |
| model_agreement_boost_low (own) | decode | model, extracted core | at most 1.5 dB | 0.465 | 0.428 | 0.532 | -50 dBm | met (run I) |
| iref_source (own) | iref_source | schematic | -5 to 5% | -1.38, -0.469 | -1.73, -0.738 | -1.00, -0.157 | -20, 85 C | met (run I) |
| hold_fall_trk_pulse (own) | hold_fall | logic netlist as kit-cell transistors | at most 0 ps | 0 | 0 | 0 | every held mode and every other mode set | met (run I) |
| hold_fall_trk_order (own) | hold_fall | logic netlist as kit-cell transistors | at least 0 ps | 310.1 | 534.5 | 202.5 | changes to a wake mode | met (run I) |

| planted fault | slip | caught by |
|---|---|---|
| atest_miller_to_vss | the test buffer's Miller capacitor returns to vss instead of atest | atest_stability: 7.5 to 11.1 deg against 45 |
| interstage_cap_side | the coupling capacitor from stage 2 to stage 3 is drawn with a tenth of its side | sens_boost: -38.3 to -37.1 dBm against -50 |
| ctrl_latch_enable_inverted | the pin latches of wurx_ctrl are transparent while hold is high | logic_bench: 4252 failed checks |

The crossings of the specification's ranges, run outside CI, are in `doc/crossings.rst`, decode's carrier settings
against half their step in `doc/design_notes.rst` (`make convergence`), and the model's sweep
from -60 to -10 dBm against transistor points at every corner in `doc/model_records.rst`.

### CPU time in run I

`benches/ci_cpu.py build/signoff bugwake det_core` made the table from run I's build folder. Each figure of a command
bench (decode, model, logic, flow) is the CPU time that the command prints for its runs. The others are the time
from the first to the last file of each run's folder, which stands for the CPU time of its single ngspice thread,
because no more runs than the machine's 8 cores were running. The planted faults are not in the table.

| bench | what a run simulates | runs | CPU a run (min) | at tt (min) | total (min) |
|---|---|---|---|---|---|
| decode | analog level with the 30 ns burst, the model's stage deck, then the whole circuit with the pattern and, at -30 dBm in low-power mode, the tester's procedure in a second hold | 12 | 2.6 to 4.7 | 2.6 to 4.1 | 41.1 |
| decode, samples | analog level: the 30 ns burst, the pattern and, at -30 dBm in low-power mode, the procedure in one deck, then the stage deck | 10 | 3.0 to 3.6 | 3.0 to 3.6 | 32.2 |
| wake | whole circuit: power-up, 25 us of tracking, a 300 ns burst at -30 dBm and 2.5 us after it | 1 | 13.0 | 13.0 | 13.0 |
| stage_startup | whole circuit: two supply ramps and two mode changes | 6 | 0.87 to 0.97 | 0.93 to 0.94 | 5.5 |
| model | detector chain: DC, AC and .noise in two modes, the slicer with three mismatch samples and the hold edge in two modes | 3 | 1.5 to 1.8 | 1.5 | 4.9 |
| hold | detector stages, bias loop, baseband and test path: tracking, then 100 us of hold at 85 C | 6 | 0.43 to 0.55 | 0.43 to 0.48 | 3.0 |
| startup, samples | the same as startup, on one mismatch sample | 10 | 0.24 to 0.31 | 0.24 to 0.31 | 2.6 |
| startup | whole circuit: supply ramp and 45 us of tracking | 6 | 0.20 to 0.28 | 0.28 | 1.6 |
| biasgen | bias generator with the stage base feeds: AC loop gains and a supply ramp | 9 | 0.12 to 0.14 | 0.12 to 0.13 | 1.2 |
| interstage | RF chain: a DC search of the hold drive, then AC at six nodes with three port terminations | 3 | 0.28 to 0.45 | 0.30 | 1.0 |
| hold_fall | control logic's transistors: twelve mode changes during hold, each followed by a hold fall | 3 | 0.27 to 0.28 | 0.28 | 0.8 |
| lna | RF chain: S-parameters in two modes, with a DC search of the hold drive | 9 | 0.05 to 0.08 | 0.05 to 0.08 | 0.6 |
| flow | OpenROAD: the stock flow to routing with timing at the slow and fast corners | 1 | 0.60 | 0.60 | 0.6 |
| power | whole circuit: 60 us in two modes | 1 | 0.42 | 0.42 | 0.4 |
| loop | bias loop: AC loop gains | 6 | 0.04 to 0.08 | 0.04 to 0.06 | 0.3 |
| atest | test path: AC loop gains | 8 | 0.03 to 0.05 | 0.03 | 0.3 |
| iref_source | bias generator fed by a PMOS mirror: operating point at two temperatures | 6 | 0.02 | 0.02 | 0.1 |
| bbamp | baseband amplifier: AC loop gains | 3 | 0.01 to 0.02 | 0.02 | 0.1 |
| logic | Icarus: reference-model bench and reset test on the RTL and the gate netlist | 1 | 0.01 | 0.01 | 0.0 |
| lna (det_core configuration) | RF chain: S-parameters in two modes, with a DC search of the hold drive | 3 | 0.05 to 0.08 | 0.05 | 0.2 |
| all runs | | 107 | | | 109.6 |

The whole `.ci/run` took 6900 s user and 47 s system, 116 CPU-minutes, and 20.6 minutes on 8 cores, within the
budget of 200 CPU-minutes. The table's runs add to 110 CPU-minutes, and most of the rest is the three planted faults
(174 s of wall time for all three). The benches whose decks did not change since run H (startup, stage_startup,
hold, biasgen, interstage, lna and power) took 1.4 to 1.8 times less CPU here than in run H, so this machine ran
faster than run H's. At run H's speed the same run would take about 190 CPU-minutes, still within 200 but with
little margin, and on a 2-core machine of that speed CI would take about 95 minutes against its 120. Every run ends
well within its time-out: the longest decode run took 4.7 minutes against 20, a model run 1.8 against 10, and wake
13.0 against 45.

The open items, each with its reason, are in `signoff/pending`.

## Quick start

On a machine with the tools below, from a clone:

```
make decode  # the main job: 1011 through the test path in low-power mode at tt, plot in build/decode.png
make test    # pytest of the model package and of the measurement and plotting code
```

The decode run takes about three and a half minutes of one core (209 s in run I). It first measures the detector
current change of a 30 ns burst at -30 dBm on the analog level, runs the model's stage deck at the same corner,
then injects the pattern into the whole circuit and runs the tester's procedure in a second hold.
The plot shows vdet1, the baseband output that feeds the slicer and dout from the rising edge of hold to the end of
the run (`doc/decode_tt.png`). The first command also installs the Python packages of `requirements.txt`, builds the
logic netlist and draws the core.

| target | what it runs | CPU |
|---|---|---|
| `make loop-lock` | the startup bench in both wake modes at tt, plotted in build/loop_lock.png | about 1 minute |
| `make wake` | a real 300 ns burst at -30 dBm through the whole circuit at tt, plotted in build/wake.png | about 13 minutes (run I) |
| `make model-sweep` | the model bench at the three corners, then its own transistor bursts at several powers in each mode and the detector current change from -70 to -10 dBm in both modes, plotted in build/dic_*.png (records in `doc/model_records.rst`) | about 36 CPU-minutes a corner |
| `make convergence` | decode's burst at each input power and mode at tt, again at half its step, tabled in build/convergence.md | about 8 minutes of wall time a point, two points at a time |
| `make logic-bench`, `make flow` | the logic's Icarus benches and its OpenROAD flow, in build/logic and build/flow | seconds, about a minute |
| `make bench BENCH=decode CORNER=ss_cold` | one bench at one corner | |
| `make signoff`, `make ci` | the whole sign-off, and what CI runs (`.ci/run` installs the packages first and then calls `make ci`) | |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the IHP SG13G2 PDK (`PDK_ROOT`) | every simulation |
| Yosys | synthesis of `rtl/wurx_ctrl.sv` to the kit's standard cells |
| Icarus Verilog | the logic's self-checking bench and reset test, on the RTL and the gate netlist |
| OpenROAD with the stock flow (`FLOW_HOME`) | places and routes the gate netlist and times it at the slow and fast corners |
| KLayout with its Python module | draws det_core from the kit's PCells (`layout/det_core.py`) and plots it |
| Magic and Netgen | run by signoff for the drawn core's DRC, extraction and LVS |
| Python 3 with numpy, scipy, matplotlib and pytest | the model package `model/bugwake_model`, the measurement code in `benches/` and the plots |

`signoff` is a tool that the project needs and does not contain: its checks are not written, wrapped or tested
here. `make signoff` runs `signoff run signoff/det_core.toml` and then `signoff run signoff/bugwake.toml`, and each
ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending` with its reason, and CI prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `lna_chain` and `wurx_top`, which wire them |
| `rtl/`, `tb/` | the control logic, and its reference model, self-checking bench and reset test |
| `flow/` | the script that maps the logic to a netlist of kit cells (`make logic`), and the OpenROAD flow's settings and constraints |
| `benches/` | ngspice decks, one a question, the command benches (`decode.py`, `model.py`, `logic.py`, `flow.py`), `spice_run.py`, which runs their corner decks in ngspice, and `post.py`, which turns waveforms into figures |
| `model/` | the Python model `bugwake_model`: the detector's Bessel response with its ceiling and burst, noise and sensitivity, and the test-mode prediction |
| `layout/` | `det_core.py`, which draws the detector core, and `det_core_png.py`, which plots it (`make layout`, `make layout-png`) |
| `signoff/` | `bugwake.toml` and `det_core.toml`, the copies of the locked limits and the pending list |
| `tests/` | pytest tests of the project's own code, and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design notes and plots |
