bugwake responsivity: low-power detector responsivity from the carrier and from the test mode
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* The baseband output saturates at -30 dBm, so the responsivity is taken at the detector current (A/W). The
* injected step gives the baseband transimpedance that turns an atest reading into detector current. Switching
* atest_sel kicks vdet and the baseband, which settle within about 1.5 us at ff_hot, so the step comes 4 us after
* the read.
.param pin_dbm=-30 burst=30n t_hold=25u
.param t_burst={t_hold+1u} t_read={t_hold+1u} t_step={t_hold+5u}
.param test=0 pedestal=0.5u step=50n bound_points=32
.param carrier=24.125e9 rf_on=1 amp_rf={rf_on*sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam pin_dbm=pin_dbm
.csparam t_read=t_read
.csparam t_step=t_step
.csparam burst=burst
.csparam carrier=carrier
.csparam pedestal=pedestal
.csparam step=step
.csparam bound_points=bound_points

* ANALOG LEVEL IN LOW-POWER MODE
* The AC and DC runs and the carrier run need the tracked operating point at full supply (start=1). The test
* side ramps the supply from zero with uic, because an operating point with the test pedestal flowing does not
* converge. asel reads the held bias first and the baseband output from t_read on.
.param start=1 t_ramp=1u
xdut rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ vdd vss wurx_analog
xrig vdd vss iref dout atest rfout rst_n bench_rig start={start} t_ramp={t_ramp}
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode=1
+ test={test} atest=1 t_hold={t_hold} t_read={t_read} start={start} t_ramp={t_ramp}

* CARRIER BURST FROM 50 OHM
* vac carries the AC run's 1 V source, so base_gain is base volts per volt of open-circuit source.
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+burst} 1 {t_burst+burst+1n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
vac rf_src rf_ac dc 0 ac 1
rsource rf_ac rfin 50

* TEST INJECTION
iitest vdd itest pwl(0 {test*pedestal} {t_step} {test*pedestal} {t_step+1n} {test*(pedestal+step)})
citest itest 0 1p

* BIAS TABLE FIXTURE
* The tester's table comes from the model at this corner and never from the die, so the fixture is a nominal copy
* of the detecting npn: mm_ok=0 leaves out the kit's 10% area mismatch, which a table drawn from a second mismatched
* device would count twice. It sits behind its own R_b with its collector at the detecting stage's vdet1, as in
* det_core, and idles at 0.6 V in the transients. tests/test_responsivity_fixture.py holds both devices to
* det_core's.
vsweep sweep 0 0.6
xrb_fixture sweep fixture_b vss rppd w=1u l=7.46u b=0 ; R_b 2 kOhm, as in det_core
efixture fixture_c 0 xdut.vdet1 0 1
xqfixture fixture_c fixture_b vss vss npn13G2 Nx=2 mm_ok=0 ; the detecting device of det_core

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* MODEL PARAMETERS OF THIS CORNER
op
ac lin 1 $&carrier $&carrier
let base_gain = mag(v(xdut.xrf.b1))
echo "base_gain $&base_gain" > responsivity_values.txt
save @q.xqfixture.qnpn13g2[ic]
dc vsweep 0.5 1.0 2m
wrdata responsivity_bias.txt @q.xqfixture.qnpn13g2[ic]

* RF SIDE, TEST MODE OFF
* The run starts at the lock point, holds at 1 ns and carries the burst from 4 ns. A step bound holds for the
* whole run, so only a run this short can afford one of 1/bound_points of a carrier cycle. The trapezoidal rule
* keeps the tanks' amplitude, and a reset restores Gear for the test side.
alterparam t_ramp=0.5n
alterparam t_hold=1n
alterparam t_burst=4n
reset
option method=trap reltol=1e-3 trtol=1
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
let t_stop = 4n + burst + 0.1n
let max_step = 1 / (bound_points * carrier)
tran 1n $&t_stop 0 $&max_step
let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
let t_last = 4n + burst - 10n
let t_end = 4n + burst
meas tran ic_idle avg ic from=2n to=4n
meas tran ic_burst avg ic from=$&t_last to=$&t_end
let in_burst = (time ge 5n) * (time le t_end)
let points_per_cycle = mean(in_burst) * length(in_burst) / ((burst - 1n) * carrier)
echo "points_per_cycle = $&points_per_cycle"
let dic_rf = ic_burst - ic_idle
echo "dic_rf $&dic_rf" >> responsivity_values.txt
echo "pin_dbm $&pin_dbm" >> responsivity_values.txt

* TEST SIDE: HELD BIAS, THEN THE INJECTED STEP
alterparam t_ramp=1u
alterparam t_hold=25u
alterparam t_burst=26u
alterparam start=0
alterparam rf_on=0
alterparam test=1
reset
save v(atest)
let t_stop = t_step + 1.2u
tran 1n $&t_stop 0 20n uic
let t_bias = t_read - 400n
meas tran v_bias avg v(atest) from=$&t_bias to=$&t_read
let t_quiet = t_step - 300n
let t_settled = t_step + 1u
let t_last = t_step + 1.15u
meas tran v_quiet avg v(atest) from=$&t_quiet to=$&t_step
meas tran v_settled avg v(atest) from=$&t_settled to=$&t_last
let dv_step = v_settled - v_quiet

echo "v_bias $&v_bias" >> responsivity_values.txt
echo "pedestal $&pedestal" >> responsivity_values.txt
echo "dv_step $&dv_step" >> responsivity_values.txt
echo "step $&step" >> responsivity_values.txt
.endc
.end
