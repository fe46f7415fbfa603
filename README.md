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

Run L is `.ci/run` on a clean clone of commit 1d21e30 with an empty HOME: pytest (247 tests passed) and both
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
L's `build/signoff/*/spec/values.csv`, and each of them is the figure of run J (commit f8800fa) to the digits
shown. The circuits and benches are those of run I (commit 6217457), and the commits since change only the records,
a comment of the decode bench (c19ef71, 1d21e30) and, in 3d52acb, fold two header functions of
`benches/detector_blocks.py` into one, which pytest covers.

### det_core configuration (`signoff/det_core.toml`): SIGNOFF PASS in run L

| check | result |
|---|---|
| drc | 0 errors with the kit's maximal deck (density and antenna rules not run, as signoff notes) |
| lvs | match against `circuits/det_core.sp` |
| pex | capacitance only, 883 fF of wiring |
| spec, lna_gain | 23.08 dB at tt, 18.88 at ss_cold, 27.19 at ff_hot (at least 14), extracted core; 24.8 dB at tt with the schematic core (det_core configuration on commit 3b2e2e6) |
| faults | replica_link_via (the Metal3 links of the replica resistor keep one Via2 each, so R_rep is cut in three; built by `make layout`) is caught by LVS |
| area | 259.4 x 227.1 um, 58927 um2 |

### bugwake configuration (`signoff/bugwake.toml`): SIGNOFF PASS in run L

All 42 spec items passed, and so did the lock and the three planted faults. signoff notes that the benches
bad_inputs, convergence, slicer and hold_edge ran in no row; the model bench runs the slicer and hold_edge decks
itself, and the datasheet's slicer and hold-edge figures come from it.

| row | bench | netlist | limit | tt | ss_cold | ff_hot | values | status |
|---|---|---|---|---|---|---|---|---|
| lna_gain | lna | extracted core | at least 14 dB | 23.08 | 18.88 | 27.19 |  | met (run L) |
| lna_stability | lna | extracted core | mu at least 1 | 2.201 | 2.051 | 2.377 |  | met (run L) |
| decode_lp | decode | extracted core | 0 errors | 0 | 0 | 0 |  | met (run L) |
| decode_boost | decode | extracted core | 0 errors | 0, 0 | 0, 0 | 0, 0 | -30, -15 dBm | met (run L) |
| decode_sens | decode | extracted core | 0 errors | 0 | 0 | 0 |  | met (run L) |
| decode_lp_mismatch | decode | extracted core | 0 errors in each of 5 samples | 0, 0, 0, 0, 0 |  |  |  | met (run L) |
| hold_droop | hold | extracted core | at most 10% | 0.29, 0.29 | 0.1635, 0.1634 | 0.5249, 0.5251 | low-power, boosted; 85 C | met (run L) |
| idd_lp | power | extracted core | at most 100 uA | 55.58 |  |  |  | met (run L) |
| power_boost | power | extracted core | at most 24 mW | 8.642 |  |  |  | met (run L) |
| responsivity_lp | decode | extracted core | at most 2 dB | 0.4437 | 0.694 | 0.03752 |  | met (run L) |
| wake_rf | wake | extracted core | 0 errors | 0 |  |  |  | met (run L) |
| loop_stability | loop | extracted core | at least 45 deg | 62.99, 63 | 78.06, 78.04 | 60.1, 60.12 | low-power, boosted | met (run L) |
| bbamp_stability | bbamp | schematic | at least 45 deg | 80.92 | 82.64 | 78.69 |  | met (run L) |
| atest_stability | atest | schematic | at least 45 deg | 71.46, 71.41 | 73.72, 74.21 | 68, 68.54 | atest_sel 0, 1 | met (run L) |
| biasgen_stability | biasgen | extracted core | at least 45 deg | 96.95 | 103.3 | 92.75 |  | met (run L) |
| loop_startup | startup | extracted core | at most 20 us | 13.03, 12.98 | 13.74, 13.71 | 12.98, 12.91 | low-power, boosted | met (run L) |
| lna_stability_boost (own) | lna | extracted core | mu at least 1 | 1.799 | 1.696 | 1.931 |  | met (run L) |
| interstage_stability_boost (own) | interstage | extracted core | at least 0 ohm | 4.293 | 4.305 | 4.279 |  | met (run L) |
| decode_sens_mismatch (own) | decode | extracted core | 0 errors in each of 5 samples | 0, 0, 0, 0, 0 |  |  |  | met (run L) |
| responsivity_lp_mismatch (own) | decode | extracted core | at most 2 dB in each of 3 samples | 0.2011, 0.6078, 1.028 |  |  |  | met (run L) |
| detector_current_spread (own) | startup | extracted core | sigma/mean at most 0.1 over 5 samples | 0.03703, 0.05486 |  |  | low-power, boosted | met (run L) |
| atest_gain (own) | atest | schematic | at least 40 dB | 64.23, 64.33 | 64.46, 64.73 | 63.67, 62.51 | atest_sel 0, 1 | met (run L) |
| atest_gain_hot_low (own) | atest | schematic | at least 40 dB |  | 61.8, 61.95 |  | atest_sel 0, 1; ss at 85 C | met (run L) |
| biasgen_stability_temp (own) | biasgen | extracted core | at least 45 deg | 89.19, 99.95 | 103.3, 100.6 | 78.71, 92.75 | -20, 85 C | met (run L) |
| biasgen_ptat_loop (own) | biasgen | extracted core | at most 0.5 | 0.3243, 0.3237 | 0.3263, 0.3254 | 0.3225, 0.3226 | -20, 85 C | met (run L) |
| biasgen_startup (own) | biasgen | extracted core | at most 2% | 0.0001612, 0.0002626 | 0.0001805, 0.0002189 | 1.258e-05, 0.0001736 | -20, 85 C | met (run L) |
| biasgen_stage_current (own) | biasgen | extracted core | at least 1.2 mA | 1.751, 2.353 | 1.545, 2.032 | 1.976, 2.681 | -20, 85 C | met (run L) |
| lna_gain_temp (own) | lna | extracted core | at least 14 dB | 24.05, 21.71 | 18.88, 16.34 | 29.64, 27.19 | -20, 85 C | met (run L) |
| lna_bias_startup_boost (own) | stage_startup | extracted core | 1 to 4 mA | 1.753, 1.753, 2.365, 2.365 | 1.55, 1.55, 2.059, 2.059 | 1.976, 1.976, 2.687, 2.687 | -20 C after the ramp and the mode change, then 85 C | met (run L) |
| lna_bias_startup_lna (own) | stage_startup | extracted core | 1 to 4 mA | 1.75, 2.352 | 1.545, 2.032 | 1.975, 2.679 | -20, 85 C; the ramp and the mode change gave the same value | met (run L) |
| sens_boost | model | model, extracted core | at most -50 dBm | -60.45 | -58.71 | -61.24 |  | met (run L) |
| sens_lp | model | model, extracted core | at most -40 dBm (stretch) | -49.88 | -51.59 | -46.95 |  | ? (run L) |
| model_agreement_lp | decode | model, extracted core | at most 1.5 dB | 0.3417 | 0.8031 | 0.178 |  | met (run L) |
| model_agreement_boost | decode | model, extracted core | at most 1.5 dB | 0.1249 | 0.2262 | 0.06645 |  | met (run L) |
| logic_bench | logic | RTL and gate netlist | 0 failed checks | 0 |  |  | RTL and gate netlist | met (run L) |
| logic_reset | logic | RTL and gate netlist | 0 unknown outputs | 0 |  |  | RTL and gate netlist | met (run L) |
| logic_route | flow | routed cells | 0 violations | 0 |  |  |  | met (run L) |
| logic_setup | flow | routed cells | at least 0 ns | 1.884 |  |  | slow and fast, 5% derate | met (run L) |
| logic_hold | flow | routed cells | at least 0 ns | 1.9 |  |  | slow and fast, 5% derate | met (run L) |
| model_agreement_boost_low (own) | decode | model, extracted core | at most 1.5 dB | 0.4651 | 0.4278 | 0.5323 | -50 dBm | met (run L) |
| iref_source (own) | iref_source | schematic | -5 to 5% | -1.376, -0.4688 | -1.726, -0.7379 | -1.004, -0.1568 | -20, 85 C | met (run L) |
| hold_fall_trk_pulse (own) | hold_fall | logic netlist as kit-cell transistors | at most 0 ps | 0 | 0 | 0 | every held mode and every other mode set | met (run L) |
| hold_fall_trk_order (own) | hold_fall | logic netlist as kit-cell transistors | at least 0 ps | 310.1 | 534.5 | 202.5 | changes to a wake mode | met (run L) |

| planted fault | slip | caught by |
|---|---|---|
| atest_miller_to_vss | the test buffer's Miller capacitor returns to vss instead of atest | atest_stability: 7.5 to 11.1 deg against 45 |
| interstage_cap_side | the coupling capacitor from stage 2 to stage 3 is drawn with a tenth of its side | sens_boost: -38.3 to -37.1 dBm against -50 |
| ctrl_latch_enable_inverted | the pin latches of wurx_ctrl are transparent while hold is high | logic_bench: 4252 failed checks |

The crossings of the specification's ranges, run outside CI, are in `doc/crossings.rst`, decode's carrier settings
against half their step in `doc/design_notes.rst` (`make convergence`), and the model's sweep
from -60 to -10 dBm against transistor points at every corner in `doc/model_records.rst`.

### CPU time in run L

`benches/ci_cpu.py build/signoff bugwake det_core` made the table from run L's build folder. Each figure of a command
bench (decode, model, logic, flow) is the CPU time that the command prints for its runs. The others are the time
from the first to the last file of each run's folder, which stands for the CPU time of its single ngspice thread,
because no more runs than the machine's 8 cores were running. The planted faults are not in the table.

| bench | what a run simulates | runs | CPU a run (min) | at tt (min) | total (min) |
|---|---|---|---|---|---|
| decode | analog level with the 30 ns burst, the model's stage deck, then the whole circuit with the pattern and, at -30 dBm in low-power mode, the tester's procedure in a second hold | 12 | 2.7 to 5.0 | 2.7 to 4.6 | 43.8 |
| decode, samples | analog level: the 30 ns burst, the pattern and, at -30 dBm in low-power mode, the procedure in one deck, then the stage deck | 10 | 3.3 to 4.0 | 3.3 to 4.0 | 36.5 |
| wake | whole circuit: power-up, 25 us of tracking, a 300 ns burst at -30 dBm and 2.5 us after it | 1 | 14.9 | 14.9 | 14.9 |
| stage_startup | whole circuit: two supply ramps and two mode changes | 6 | 0.99 to 1.2 | 0.99 to 1.0 | 6.5 |
| model | detector chain: DC, AC and .noise in two modes, the slicer with three mismatch samples and the hold edge in two modes | 3 | 1.8 to 2.0 | 1.8 | 5.7 |
| hold | detector stages, bias loop, baseband and test path: tracking, then 100 us of hold at 85 C | 6 | 0.53 to 0.80 | 0.56 to 0.65 | 3.8 |
| startup, samples | the same as startup, on one mismatch sample | 10 | 0.23 to 0.30 | 0.23 to 0.30 | 2.6 |
| startup | whole circuit: supply ramp and 45 us of tracking | 6 | 0.23 to 0.32 | 0.29 to 0.32 | 1.7 |
| biasgen | bias generator with the stage base feeds: AC loop gains and a supply ramp | 9 | 0.13 to 0.17 | 0.13 to 0.15 | 1.3 |
| interstage | RF chain: a DC search of the hold drive, then AC at six nodes with three port terminations | 3 | 0.31 to 0.51 | 0.42 | 1.2 |
| hold_fall | control logic's transistors: twelve mode changes during hold, each followed by a hold fall | 3 | 0.29 to 0.39 | 0.31 | 1.0 |
| flow | OpenROAD: the stock flow to routing with timing at the slow and fast corners | 1 | 0.70 | 0.70 | 0.7 |
| lna | RF chain: S-parameters in two modes, with a DC search of the hold drive | 9 | 0.06 to 0.09 | 0.07 to 0.08 | 0.7 |
| power | whole circuit: 60 us in two modes | 1 | 0.48 | 0.48 | 0.5 |
| loop | bias loop: AC loop gains | 6 | 0.05 to 0.06 | 0.05 | 0.3 |
| atest | test path: AC loop gains | 8 | 0.03 to 0.05 | 0.03 to 0.04 | 0.3 |
| iref_source | bias generator fed by a PMOS mirror: operating point at two temperatures | 6 | 0.02 to 0.03 | 0.02 | 0.1 |
| bbamp | baseband amplifier: AC loop gains | 3 | 0.02 to 0.03 | 0.03 | 0.1 |
| logic | Icarus: reference-model bench and reset test on the RTL and the gate netlist | 1 | 0.01 | 0.01 | 0.0 |
| lna (det_core configuration) | RF chain: S-parameters in two modes, with a DC search of the hold drive | 3 | 0.05 to 0.08 | 0.05 | 0.2 |
| all runs | | 107 | | | 121.9 |

The whole `.ci/run` took 7671 s user and 48 s system, 129 CPU-minutes, and 22.9 minutes on 8 cores, within the
budget of 200 CPU-minutes. The table's runs add to 122 CPU-minutes, and most of the rest is the three planted faults
(200 s of wall time for all three). Run J of commit f8800fa took 99 CPU-minutes for the same benches on a machine
of the same kind, so the machines' speed differs by about a quarter; at run L's speed a 2-core machine would need
about 65 minutes against CI's 120. Every run ends well within its time-out, wake within 45 minutes and every other
run within 20.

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
here. `make signoff` runs `signoff run signoff/bugwake.toml` and then `signoff run signoff/det_core.toml`, and each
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
