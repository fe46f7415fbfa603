Design notes
============

Each note keeps a design failure met while building bugwake, with its cause and the fix. Figures name the run that
showed them. Runs are schematic unless a note says otherwise.

Detector stage and LNA
----------------------

- **Negative input resistance.** The first chain, with 590 ohm of damping across the load coils, had S11 of +0.2 dB
  and mu of -1.4 at 24 GHz. An inductive collector load seen through C_bc gives the base a negative input
  conductance. Every load coil is now damped by an rppd (80 to 147 ohm) and stages 2 to 4 have a 36 ohm base
  stopper (lna bench, tt).
- **Lossy input match.** An early match put 56 ohm in series with the shunt coil at rfin. It met gain and S11 by
  burning about 11 dB, so the detecting base saw only 0.64 of the source EMF (1.3 uA at -30 dBm). A lossless series
  resonator (0.12 pF, 2 nH) now gives 1.75 of the EMF (11.1 uA at -30 dBm, scratch deck at tt), and the LNA gain is
  brought down by heavier interstage damping instead.
- **Follower gate current.** With the follower at w=40u l=2u its gate tunnelling current set the hold droop (0.53 mV
  over 100 us at ff_hot). A w=60u l=1u device has a lower V_SG and cut it to 0.15 mV, at the cost of 25% less gate area
  for 1/f noise.
- **S-parameter saves.** ngspice writes no S vectors while a save list is in force, so the lna bench restores
  `save all` before each S-parameter run.
- **pi in a subcircuit expression.** `pi` is not defined inside the coil's parameter expressions, so coil.sp writes
  the number.
- **Detector current 13% high.** I_c0 settled at 22.3 to 23.9 uA instead of 20 uA in the first cut (startup bench
  at the three corners). The vbn unit runs in weak inversion at a V_GS of about 0.33 V, while the replica sink's
  drain sits near vdd - 0.55 V behind its switch, so DIBL added 13% to every vbn copy. Three of the four reference
  units now sit under a cascode like the replica switch, which puts their drains where the copies' drains are, and
  I_c0 is 20.0 to 20.6 uA at the three corners (startup bench, commit 6f59b53).

Bias generator, loop and test path
----------------------------------

- **iref not on vbn.** The first bias_gen hung its diodes on vbn while iref went nowhere. The diodes now sit on iref,
  which feeds vbn through 5 kOhm and 1 pF.
- **Stages at 2.24 mA.** The reference npn runs at a V_CE of about 0.6 V and self-heats less than a stage at 1.2 V.
  The reference now runs 6% low (0.94 mA) so the stages settle at 2.01 mA (scratch deck at tt).
- **vb_lna floating up.** With iref missing in LNA mode, vbp sat 0.15 V below vdd and 40 load units leaked enough to
  lift vb_lna to 0.6 V. A 590 kOhm rhigh to vss holds it down and costs 1.5 uA when biased.
- **Injection copy 66% high.** A plain copy at 1 V against its diode at 0.3 V suffers from DIBL in weak inversion.
  The injection mirror is cascoded and now holds within 2% from 0.5 to 20 uA.
- **OTA without headroom.** Its inputs sit only 0.3 V below vdd, so a PMOS diode load left the input pair 0.15 V of
  V_DS. The OTA is folded, with PMOS sources, PMOS cascodes and an NMOS mirror that reaches 0.1 V.
- **OTA offset follows vint.** The NMOS sinks have about 20%/V of output conductance in weak inversion even at
  l=16u, so the input offset moves from -10 mV at 0.15 V to +8 mV at 0.45 V. Long sinks and degeneration to 3 uS
  keep it there. Not fixed further in this cut.
- **Guard buffer margin.** The Miller zero resistor was too small and left 43 to 50 deg. 52 kOhm gives 68 to 83 deg.
- **LNA gain falling with temperature.** The stages ran at a constant 2 mA, so g_m = I_c/V_T fell as 1/T and the
  LNA gain went from 27.8 dB at -20 C to 21.1 dB at 85 C at tt. A delta-V_BE core (Nx=1 against Nx=8 over 28.7 kOhm)
  now sets the beta helper's target, and the stage current is 1.75, 2.03 and 2.35 mA at -20, 27 and 85 C (biasgen
  bench, tt). The gain moves by 2.3 dB over temperature instead of 6.7 dB.
- **PTAT start-up sensed by voltage.** The first start-up circuit sensed the core's base node with an NMOS that
  turned on at 0.31 V, so the core could rest there, dead. It now senses the core's current with a PMOS copy
  against a weak vbn sink, and a 0.3u/4u PMOS kicks the bases while that copy is empty. A 1u/1u kick broke the
  operating point at -20 C.
- **Beta helper starved at 85 C.** At ss, 85 C with wcs HBTs the four stage bases took all 40 uA of the helper's
  load, so xmdrive was cut off and the loop gain was near 0 dB. The load is now 80 uA.
- **Beta helper margin at ff, -20 C, 1.32 V.** It had 34 deg. A 2 kOhm rppd in series with the 4 pF compensation
  capacitor adds a zero near 20 MHz, which gives 79.8 deg there and at least 89 deg elsewhere (biasgen bench).
- **npn sink on the error node.** An Nx=9 npn sink raised the helper's DC gain by about 15 dB, and the operating
  point then failed at scattered temperatures (15 of 115 points of one sweep). An NMOS mirror fixed it.
- **iref pulled above vdd at power-up.** The first reference cascode let xmref_split's gate follow iref through its
  gate capacitance while the cascode was off. iref rose to 1.8 V and stage 4's npn stalled at ss_cold. An off-state
  pull-down on ref_drain and a 200 kOhm, 0.5 pF low-pass on the split gate fixed it. The low-pass also took the
  reference loop from 27 to at least 107 deg, because a direct gate connection closed a positive loop through the
  cascode. The reference now holds the iref pin 0.16 to 0.22 V below vdd, which stands in the pending list.
- **rhigh in the vbn filter.** A 200 kOhm rhigh for xrvbn broke the lna bench's operating point at tt. It is a
  100 kOhm rppd.
- **Loop lock slowed by the bias fix.** With the vbn copies at their design currents the OTA's tail came down from
  1.17 to 1.02 uA at ff_hot, and the lock time rose from 15.3 to 18.7 us there and to 20.6 us at ff with wcs passives
  (startup bench). The tail slews the hold node, so it now has two units (2 uA), with two units in each fold source.
  The lock time is 12.9 us at ff_hot and 17.3 us at that crossing, and the loop keeps at least 59.7 deg (loop bench).
- **Loop bench operating point on the extracted core.** At ss_cold in boosted mode every gmin and source step failed
  on the extracted core, though the schematic converged. The loop bench now sets a 1 TOhm shunt on every node
  (rshunt), which moved the margin by 0.15 deg against the schematic.
- **Test buffer read a floating baseband node.** The atest bench held bb_amp in hold, so its operating point left
  the baseband output wherever leakage put it, 0.85 V at ss, 85 C, 1.08 V, against a pre-charge level of 0.56 V
  there. The input pair then had 14 mV of V_DS and the buffer's loop gain fell to 19.7 dB (atest bench at that
  crossing). The bench now lets bb_amp track, so the baseband sits at its pre-charge level. The loads of the input
  stage went from w=2u l=2u to w=16u l=1u, which lowers their V_SG to about 0.4 V, and the buffer keeps at least
  54 dB of loop gain with its input up to 0.9 V at that crossing (DC sweep of a copy of the atest run).

Baseband and slicer
-------------------

- **Slicer without bias.** The bias-gating pass transistors had their ports in the wrong order and never passed
  vbn or vbp. Fixed to d g s b.
- **Stage gain of 4.5, not 7.** The input pair's g_m was half the weak-inversion estimate, so 1/g_m outweighed the
  degeneration. rload went up to 380 kOhm and rdegen down to 17.5 kOhm.
- **Common-mode loop at 39 deg.** The load-gate capacitance seen through rload made a second pole near the 19 MHz
  crossover. 40 fF of cmim across each rload half adds a zero and gives 81 deg (bbamp bench, tt). It also brought the
  chain bandwidth from 3.9 to 3.0 MHz.
- **Slicer trips 101/39 mV.** Cross-coupled loads at twice the diode made the hysteresis too wide. A ratio of 1.5 and
  a 45 kOhm level shift give 73/42 mV at the slicer input (scratch deck at tt).
- **Pre-charge switches off at ss_cold.** The pre-charge switches were lone PMOS devices passing vcm, which sits at
  0.52 V at ss_cold, so with 1.08 V of supply they were barely on. The coupling caps never recovered from the 340 mV
  that vdet falls while the loop locks, the amplifier sat saturated through the hold and every '1' was lost (decode
  bench, ss_cold, three errors at every point). Each pre-charge and offset-storage switch is now a transmission gate,
  and a scratch copy of the decode run at ss_cold then decoded 1011.
- **Gain spread.** The chain gain is mostly g_m times rload and runs from 31.8 dB (ff_hot) to 37.1 dB (ss_cold)
  (bbamp bench). Not fixed in this cut.
- **Trips differ from the scratch deck.** The slicer bench, driven through bb_amp's own output impedance and storage
  capacitors, gives 64.7 and 33.9 mV at tt where the first cut's scratch deck gave 73 and 42 mV. The datasheet now
  takes the bench's figures.
- **Hysteresis under mismatch.** Over five fixed-seed samples at tt the hysteresis ran from 10.9 to 32.6 mV against
  30.8 mV nominal (slicer deck by hand with the mismatch sections), and in runs G and H the model bench's three
  samples at ff_hot reached 5.5 mV against 18.5 mV nominal. The cross-coupled pair sets that spread. The trip referred
  to detector current moved by at most 0.008 uA, so decoding is not at risk, but a sample with so little hysteresis
  releases early on a noisy '1'. Not fixed in this cut.
- **Slicer bench pulled by test_path.** With test_path's vbase1 input tied to vss in the first slicer bench, vbbp fell
  by 1.3 mV/us at ff_hot through test_path's open mux switch. The bench now holds vbase1 at a V_BE, where the
  follower holds it in the circuit. On the analog level 100 us of hold at ff_hot shows no such drift.

Drawn core
----------

- **vdet shorted to vdd.** LVS reported the ports vdet and vdd shorted. The 1 um source and drain straps of the wide
  supply switch reached down onto the PMOS row's well-tie bar. Each row's tie bar now runs 2 um below the lowest
  strap of its devices.
- **pSD.b at the guard-ring corners.** The ptap1 bars of the ring around the hold node were 0.3 um apart, which left
  their pSD 0.24 um apart against 0.31 um. They are now 0.4 um apart and joined on Metal1.
- **M2.b at the detector's base.** The base stub landed 0.2 um from the substrate-tie stub of its row. The npn moved
  2 um to the right.
- **Gain lost to extraction.** The extracted core gives 23.0 dB of LNA gain at tt against 24.8 dB on the schematic,
  (det_core configuration, commit 3b2e2e6). The extraction adds 883 fF of wiring capacitance, 622 fF of it on vss
  under the capacitor plates, 53 fF on vdet and 4.5 fF on the base. Which part costs the gain was not traced. The
  worst corner kept 21.3 dB on the bias of that commit, so no change was made; on today's temperature-tracking bias
  the least is 18.9 dB at ss_cold, -20 C (run F, commit 425819d), against 14.

Model
-----

- **Bessel on the terminal base ran high.** With V_T in the Bessel argument, the model gave 16.4 uA of detector
  current change at -30 dBm in low-power mode against 15.10 uA from the transistors (0.72 dB), and 1.72 against
  1.52 uA at -50 dBm boosted (1.03 dB), in scratch runs of the model decks at tt. The junction follows
  exp(v/(n V_T)) with n = 1.018 in the kit's card, and the base and emitter resistance add to the drop. The model
  now takes the slope of ln(I_c) against the base terminal voltage from the DC sweep about the lock point (26.83 mV
  at tt against V_T = 25.87 mV), and the errors fell to 0.38 and 0.36 dB (`signoff sim` of the model bench, tt).
  The RF drop across the base resistance was worked out by hand from the card (about 1% of the base voltage) and
  is not modelled.
- **Carrier burst on the baseband's load.** The first burst deck carried the baseband amplifier and the slicer on
  vdet, and a low-power burst took 3.5 minutes of CPU. Without them it took 2.4 minutes and gave 15.098 against
  15.100 uA (scratch runs at tt), so the burst deck drops them. Its first cut left the baseband's output nodes with
  only their wire capacitors, which made the operating point singular. They are now gone with the baseband.
- **Boosted -30 dBm is the ceiling.** The DC sweep of the hold drive saturates the detector at 80.2 uA with vdet at
  13 mV, and the boosted burst at -30 dBm sits at 79.96 uA from about 2 ns into the burst (tt). So that row tests
  (vdd - V_sat)/R_sh and the vdet time constant, and the own row model_agreement_boost_low at -50 dBm tests the
  gain to the base.
- **Planted gain fault too small.** An interstage capacitor with one side at a tenth cut the boosted base gain
  from 7.40 to 4.14 or 3.54 (stage 3 or 2 coupling), which moves the boosted sensitivity by 10 to 13 dB against a
  margin of about 11 dB at tt. The planted fault draws both sides at a tenth, which cuts the gain to 0.57 and moves
  the sensitivity from -60.3 to -38.0 dBm (scratch runs of the model's stage deck at tt).

- **Sensitivity short of its definition.** The model took 12 dB SNR as 20 log of the change over sigma, a change of
  3.98 sigma. The specification's 12 dB is the average signal power over the noise power, which with equal ones and
  zeros needs 5.63 sigma. The SNR point rose by 1.5 dB in input power, and it now sets sens_boost at tt and
  ss_cold (-60.45 and -58.71 dBm, from -61.31 and -60.21; `signoff sim` of the model bench at each corner).
- **Slicer deck reloaded for every run.** Each bisection run of the slicer deck reloaded the circuit with
  alterparam and reset, about 1.1 s of a 2.5 to 3.5 s run. The step and the sweep are now voltage-controlled current
  sources that the control block changes with alter, and a mismatch sample is searched within 32 steps of the
  nominal trip, so the four slicer runs of a corner took 100 to 120 s against 172 s. The trip currents did not
  change. Seed 1 at ss_cold then stopped on "timestep too small" at a 61.5 nA step, which read as "no trip". A
  1 pS shunt from every node of the slicer deck carries it through, and a sample whose narrow search fails is
  searched again over the whole range.
- **Model bench without a carrier.** The decode bench now compares the model with its own burst, so the model
  bench runs only block simulations (171 to 210 s of CPU a corner in `signoff sim` on a loaded machine). The
  planted fault interstage_cap_side moves sens_boost to -38.2, -37.1 and -38.3 dBm at tt, ss_cold and ff_hot
  (throw-away copy with the patch, same command).

Control logic
-------------

- **Latch reset lost by read_slang.** read_slang turned the latch reset into enable logic, which mapped to a latch
  without reset and raced with hold when rst_n rose. flow/synth.ys reads the RTL with Yosys's own reader, which maps
  to sg13g2_dllrq_1.
- **Outputs on one net.** amp1, en23 and en_lna (and det4 and sel4) are one net after synthesis, which a SPICE
  subcircuit cannot give as separate ports. insbuf puts an sg13g2_buf_1 on each.

- **Clock tree on four latches.** The stock flow's clock tree step put buffers on hold even for four sinks, and
  repair after the tree and after global routing resized cells, so the routed netlist was no longer the one that the
  decks simulate. The flow script now marks every net and cell dont_touch (the cells only after the power grid,
  because global_connect skips dont_touch cells), replaces clock_tree_synthesis with a stub and checks that the
  routed cells and their connections equal build/wurx_ctrl.v.
- **Latch slack reads zero.** OpenSTA gives a slack of 0 at a latch D pin whenever the data arrive while the latch
  is open, so the flow script takes the setup margin from the time borrowed against the largest borrow.

- **trk led the latched mode.** trk was wake & ~hold, so when hold fell after a mode change during hold it rose
  before the latches had passed the new mode. With low-power mode held and the pins at 11 it was high for 565 ps at
  tt (923 at ss_cold, 401 at ff_hot), and with the pins at 10 it rose 431 ps before det4 (hold_fall deck on a
  throw-away copy of the old RTL). trk is now built from two nand3b cells and an a21oi instantiated in the RTL,
  each term the latched det1 or det4 with the pins of its own mode, because synthesis could otherwise map it to
  ~hold & wake & (mode_q == mode), in which one latch bit raises the equality as it drops wake. The deck gives no
  pulse at any corner, and trk rises 203 to 535 ps after det1 or det4. flow/synth.ys reads the Liberty before
  hierarchy so that the instances stay cells.
- **A test that read an instance name.** tests/test_flow.py checked that cell _12_ latched mode[0], and the
  unlatched atest_sel renumbered the cells. It now checks that the latches hold mode[0], mode[1] and test_en. It
  had also skipped itself when the logic netlist was missing on a fresh clone. `make test` now builds the netlist
  first, and the test fails without it.

Benches
-------

- **dout load driving dout.** The standard-cell load on dout was connected output first, so its output fought the
  slicer and drew 55 uA in every run (bad_inputs bench, tt, rst_n low). The load inverter now has its input on dout.
- **Idle current window too short.** The decode bench took the idle detector current over the 10 ns before the
  burst, where the tracked circuit takes steps of 50 ns, so the measure failed and the pattern run got an empty
  step. The idle window is now 500 ns.
- **Step cost four times the plan.** The plan budgeted 5 ms a whole-circuit time step. The first assembled decode
  deck took 4.3 ms a Newton iteration (about 430 PSP devices, 170 of them in the logic's cells) and about four
  iterations an accepted carrier step, so about 20 ms a step (scratch copy of the decode deck with `rusage`, tt). A
  30 ns burst costs 7 to 25 CPU minutes depending on the swing, and the wake bench's 300 ns burst more than an hour
  with Gear. The wake deck uses the trapezoidal rule (about 22 points a cycle, a quarter cheaper). decode then had
  `minutes = 60` (now 30, after the CPU cut) and wake `minutes = 90`. CI therefore runs well past its 30 minute aim.
- **Logic netlist as a netlist key.** The control logic was first listed with signoff's `netlist` key. The whole
  `signoff run` then also asked for a schematic of wurx_ctrl for every whole-circuit row that spans several corners,
  found none, and left decode and startup unmeasured (run A in the README). The generated cell netlist is now the
  logic's schematic, and `signoff sim` runs those rows at several corners in one call.
- **KLU in the whole circuit.** With `.options klu` the whole-circuit decks needed about 60 Newton iterations a time
  point and a decode run timed out after 30 minutes (decode bench, tt). The same 3 us of power-up took 850 s with
  KLU and 9 s with the default solver in a scratch copy of the deck. Every deck uses the default solver.
- **Operating point at zero supply.** At ss_cold the transient operating point at t = 0, with the supply at zero,
  failed with a NaN from the self-heating network of npn13G2 (startup bench). Decks that ramp the supply now start with
  uic.
- **Bias table without its sweep.** The responsivity bench first wrote the fixture's collector current without a
  save before the DC sweep, so ngspice gave the last value at every point. The deck now saves it first.
- **Time-outs eased instead of runs cut.** When the extracted core made decode's boosted -15 dBm runs and wake
  slower, their time-outs were raised from 20 to 30 and from 45 to 90 minutes (commit da64c33), which eased the
  time a run may take. They are back at 20 and 45. decode's runs then fitted (13.5 minutes at most in run F, commit
  425819d); wake took 46.6 minutes at trtol 1 (CI run of commit 1ac5a04), then ran its burst at trtol 3, about
  11 points a cycle, 31.7 minutes in run F, until that passed its 45 minutes on a loaded machine. It runs the burst at
  the default trtol now, about 8 points a cycle: 13.0 minutes of CPU in run I of the README.
- **Wake plot on the old vector names.** When wurx_top was split into wurx_analog and the logic, the wake deck's
  vectors became v(xdut.xanalog.vdet1) and so on, but doc/plot_wake.py still read v(xdut.vdet1), so `make wake`
  would have stopped at its plot. The script reads the new names, and tests/test_plot_wake.py takes them from the
  deck's wrdata line.
- **Stage 4 stalled in the supply ramp.** The CI run of commit da64c33 lost three runs to "timestep too small" at
  stage 4's npn, 0.30 to 0.45 us into the supply ramp: stage_startup at tt and ss_cold, -20 C, and decode's
  low-power mismatch sample 3 at tt, where ngspice reported a NaN in the npn's temperature limiting. Stage 4 then
  carried well under 1 nA with its base floating at about 0.4 V. The ramp was one straight segment, so nothing cut
  the step while the supply passed 0.3 to 0.5 V. Bounding the step to 5 or 10 ns got through (scratch copies of the
  stage_startup deck at ss_cold, -20 C), but a bound holds for the whole run. The bench supply is now the same
  line drawn as 20 segments, whose corners cut the step only in the ramp (benches/pins.sp). With it the three
  cases ran (`signoff sim` stage_startup at tt and ss_cold, decode sample 3's deck), and so did the boosted
  startup at the crossing ss_passives_bcs, which had stopped the same way. A 1 TOhm shunt on every node carried
  the two tt cases through but not the ss_cold one.
- **Transimpedance read in the atest_sel kick.** The CI run of commit 1ac5a04 printed a baseband transimpedance of
  49 kOhm at ff_hot, against 389 at tt and 792 at ss_cold. Switching atest_sel from the held bias to the baseband
  output at t_read kicks vdet1 by about 1.6 mV and the baseband output by about 18 mV at ff_hot, and they settle
  within about 1.5 us, while the step came 1 us after the read (scratch copy of the test side at ff_hot). With the
  step 4 us after the read the same copy gave 234 kOhm; a 500 nA step moved vdet1 by 6.6 mV, as R_sh at bcs
  predicts. The bench now waits 4 us, and the datasheet asks the tester to do the same. Run F (commit 425819d)
  then gave 373, 560 and 234 kOhm at tt, ss_cold and ff_hot. The judged figure, error_db, uses the held-bias
  reading before t_read and does not change.
- **Bias table from a mismatched fixture.** The responsivity bench took its held-bias table from a second det_core
  in the same deck, which drew its own sample of the kit's 10% npn area mismatch, so responsivity_lp_mismatch
  counted the area spread twice and sample 2 read 2.11 dB against its 2 dB (CI run of commit da64c33; 1.53 dB of it
  was the table, from a scratch copy of that sample's deck). A tester's table comes from the model at the corner,
  not from the die, so the fixture is now a nominal npn13G2 (mm_ok=0) behind its own R_b, with its collector held
  at vdet1 as the detecting stage's is. The old fixture's collector sat near vdd, 0.3 V higher, and gave 6 to 8%
  more current at the same base voltage, which had hidden part of the square-law formula's shortfall at -30 dBm:
  the error at tt went from 0.07 to 0.58 dB, and the three samples read 0.37 to 0.95 dB (`signoff sim
  signoff/bugwake.toml responsivity --corner tt --samples 3`).

- **Model runs outside signoff.** `benches/model.py --halved`, run by hand on a relative SIGNOFF_DIR, stopped at
  its first deck, because ngspice ran in the run folder and was handed the deck's path relative to the project.
  Run again, it loaded none of the kit's compiled models, because signoff points ngspice at its init file through
  SPICE_USERINIT_DIR. The shared runner (benches/spice_run.py) now hands ngspice absolute paths, and the make
  targets set SPICE_USERINIT_DIR to the init file that `signoff sim` leaves. A `signoff sim` of one corner also
  empties the bench's folder, which lost the tt run that the halving read, so make model-corners runs the three
  corners in one call.

- **Procedure in the pattern's hold.** The tester's procedure first ran after the pattern in the same hold. The
  50 nA step then read 63 kOhm against 357 kOhm in a fresh hold, because 8 us after a -30 dBm pattern the baseband
  is still recovering through its coupling (vbbp - vbbn near -0.55 V) and sits outside its linear range (decode
  bench at tt). The procedure now runs in a second hold after 5 us of tracking, which pre-charges the baseband
  again. The held bias read 726.49 mV in both holds.
- **Bursts started from the operating point.** A burst that starts from the operating point 3 ns after a hold
  edge, as the model's and the responsivity bench's bursts did, meets the hold-edge kick. The detector current dips
  from 20.46 to 19.30 uA 2 ns after the edge and recovers over about 300 ns, and a low-power run that started this
  way idled at 18.96 uA against 20.43 uA after 25 us of tracking (scratch runs of the former convergence deck at
  tt). decode's bursts start 1 us after hold from a tracked loop, and the convergence check runs decode's own deck.
- **Slow convergence at boosted -50 dBm.** The boosted change at -50 dBm passes four tanks and converges about
  first-order in the step: 1.476, 1.493 and 1.505 uA at trtol 0.3, 0.15 and 0.1 (26, 32 and 36 points a cycle),
  and the halving check moved it by 0.235, 0.198 and 0.160 dB (`make convergence` points at tt). The corner runs
  use trtol 0.1, and the series extrapolates to about 1.56 uA, so that figure is still about 0.3 dB low. The
  samples, which only decode, run at trtol 0.3, whose lower change makes the decode harder.
- **Carrier settings against half their step.** `make convergence` on commit 3d52acb at tt reran decode's RF deck
  at each setting and at an eighth of its trtol, which halves the step of the trapezoidal rule. Every change that
  the model is compared with moved by less than 0.2 dB. The boosted -15 dBm burst, which only decodes, reads
  0.74 dB low at its setting.

  .. list-table::
     :header-rows: 1

     * - Mode, input
       - trtol
       - Compared with the model
       - Points a cycle
       - Change (uA)
       - At half step (uA)
       - Moved
     * - low-power, -30 dBm
       - 0.3
       - yes
       - 28.7
       - 15.17
       - 14.94
       - -0.131 dB
     * - boosted, -30 dBm
       - 3
       - yes
       - 16.3
       - 58.82
       - 59.71
       - +0.132 dB
     * - boosted, -50 dBm
       - 0.1
       - yes
       - 36.0
       - 1.505
       - 1.533
       - +0.160 dB
     * - boosted, -15 dBm
       - 7
       - no
       - 11.9
       - 65.95
       - 71.79
       - +0.737 dB
     * - boosted, -50 dBm, samples
       - 0.3
       - no
       - 25.6
       - 1.476
       - 1.517
       - +0.235 dB

Bad inputs
----------

Each was simulated once at tt on the whole circuit (`make bench BENCH=bad_inputs` and `make bench BENCH=power`).
None of them showed a failure after the dout load was mended.

.. list-table::
   :header-rows: 1

   * - Input
     - Expected
     - Result
   * - iref missing, low-power mode, tracked and held
     - dout rests low
     - dout at most 0.35 uV over 30 us
   * - itest driven with 1 uA pulses while test_en is low
     - vdet does not move
     - vdet1 moved by -0.009 mV, dout stayed low
   * - mode pins moved from low-power to boosted while hold is high
     - ignored until hold falls
     - supply current stayed at the low-power 58.3 uA until hold fell, then boosted mode started
   * - rst_n low in modes 00, 01, 10 and 11
     - off state, supply current near leakage
     - 4.011 uA in every mode, of which 4 uA is the bench's iref sunk to vss, so about 11 nA of leakage

Open findings
-------------

- **Test injection saturates.** The injection mirror passes no more than about 17 uA into R_sh at tt: vdet4 falls
  by the same 0.256 V during a '1' injected at the -30 dBm change (59.8 uA) and at the -15 dBm change (66 uA), so
  decode_boost at both powers tests the mirror's compliance, not the burst's change (decode bench at tt). Every
  decode row still decodes with no error.
- **Test injection releases slowly.** After each '1' the injection mirror's diode stack, in weak inversion at the
  pedestal, discharges the itest pin's capacitance along a slow tail, and the copy holds vdet above the slicer's
  lower trip into the next '0'. Whole-circuit runs with the extracted core read that '0' as '1' at ss_cold with
  2 pF at the pin or a 0.1 uA pedestal, and decoded every corner with the decode bench's 1 pF and 0.5 uA. The
  datasheet's Pins table now names that source. A standing current in the mirror's input would shorten the tail
  and is not built.
- **Complete design, open cases.** The review of the complete design found the slicer's trip 2.8 to 3.6 noise
  sigmas above the baseline (G2), bias-line 1/f noise above the detector's floor (G13), supply ripple reaching the
  slicer through vdet against vrep (G1), a baseband without resistive feedback (G3), the test buffer loading one
  slicer input (G4), slicer offset and hold-edge step taken from three samples without a statistic (G6), a model
  ceiling above vdd/R_sh (G7), det_core's RF return drawn far from its port (G8) and a repeated unbalanced pattern
  that walks the baseline (G12). They are not mended yet.

- **Receive chain against noise and supply, not landed.** A redesign of the detector chain, the baseband and the
  slicer against their noise and the supply was run through `.ci/run` on a clean clone of its commit 2584996, which
  ended in SIGNOFF FAIL for bugwake (41 of 53 rows), so none of it is in this design. It met these failures:

  - *Bias-line noise.* bias_gen's vbp branch carried more than half of the chain's noise power through the
    follower's source units. A triode-PMOS low-pass of vbp in hold, a follower at 32 uA and a current-free dummy
    reference for the baseband cut the chain noise from 23.3 to 26.4 nA to 9.6 to 10.2 nA over the corners.
  - *vbp branch current.* At 2 uA the loop locked in 19.6 us at ss_cold, and at 8 uA stage 4's idle detector stopped
    stage_startup on its timestep at ss_cold and -20 C. 4 uA locked in 16.0 us.
  - *rhigh's terminal capacitance.* A 60 MOhm interstage bias resistor hung about 0.9 pF on each stage 2 gate and
    lost 18% of the signal. 10 MOhm with 8 pF of store keeps the same time constant.
  - *Larger slicer sinks.* Threshold sinks at four times their area carried 1.5 uA, and every decode run then
    stopped on its timestep in stage 4's idle detector. The sinks stayed 1 uA units.
  - *Narrow filter gates.* 0.15 um gates end their poly 0.105 um past the active area, so a strap that started
    0.18 um above it left them floating in LVS. The strap starts where the poly ends.
  - *Self-heating in long no-carrier runs.* npn13G2's thermal node met NaNs at dout's edges in the ripple and noise
    transients, so those benches ran with self-heating off.
  - *False '1' counted as a level.* The slicer holds each noise crossing until its lower trip, so the idle count was
    2.5 times the chance of sitting above the trip. Rice's up-crossing rate matched it.
  - *Late release after a large '1'.* Open. With resistive-feedback stages, stage 1 decays for 0.32 us after a
    boosted -50 dBm '1' and the slicer's second stage slews decide for 0.12 us more, so dout falls about 20 ns after
    the centre of the next '0' at tt. Widening the band to 1.5 MHz to speed it raised the false '1' rate to 2.0e-6 a
    bit at tt.
  - *Supply ripple.* Open. 10 mV pp on vdd still leaves 2.2 to 3.7 noise sigmas at the slicer, through the source
    units' output conductance and the detector's output coupling capacitor, which the dummy does not copy.

Closed findings
---------------

- **CI time.** The whole CI run took 325 CPU-minutes against 200 in run H, because the same 30 ns burst ran in
  decode, the model bench and the responsivity bench at each corner, and decode's samples ran on the whole circuit.
  decode is now the bench of one input power, its samples run on the analog level, and the model bench runs no
  carrier. The whole CI run took 116 CPU-minutes in run I of the README. The benches that did not change ran 1.4 to
  1.8 times faster there than in run H, so the same run would take about 190 CPU-minutes at run H's speed.
- **iref headroom.** The vbn reference holds the iref pin 159 to 222 mV below vdd. An sg13_lv PMOS mirror from vdd
  (w=200u l=4u, V_DSsat 95 to 130 mV) delivers between 1.7% low (ss_cold, -20 C) and 0.16% low (ff_hot, 85 C),
  because its output sits below the diode's V_SG (`signoff sim` of the iref_source bench at both temperature ends
  of the three corners). The own row iref_source holds it within 5%.
- **Detector current 13% high** and **interstage stability**, the open findings of the first cut, are closed. The
  first is mended in the bias generator, and the second is the own row interstage_stability_boost.
- **Crossings.** The boosted startup run at ss, 1.08 V, -20 C with bcs passives, which stopped in the supply ramp,
  runs since the ramp is drawn in segments (see "Stage 4 stalled in the supply ramp" above and `doc/crossings.rst`).

- **atest reading of the baseband at ss_cold.** Before the pre-charge fix the atest reading of the baseband output
  did not move with a 50 nA injected step at ss_cold (responsivity bench, transimpedance printed as -8.9 kOhm). The
  amplifier was saturated by the pre-charge fault above. After the fix the same bench gives 592 kOhm at ss_cold,
  394 kOhm at tt and 248 kOhm at ff_hot (CI run of the commit that made the switches transmission gates).
