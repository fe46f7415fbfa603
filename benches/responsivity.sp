bugwake responsivity: low-power detector responsivity from the carrier and from the test mode
.include circuits/lna_chain.sp
.include benches/pins.sp

* The baseband output saturates at -30 dBm, so the responsivity is taken at the detector current (A/W). The
* injected step gives the baseband transimpedance that turns an atest reading into detector current.
.param pin_dbm=-30 burst=30n t_hold=25u
.param t_burst={t_hold+1u} t_read={t_hold+1u} t_step={t_hold+2u}
.param test=0 pedestal=0.5u step=50n
.param carrier=24.125e9 rf_on=1 amp_rf={rf_on*sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam pin_dbm=pin_dbm
.csparam t_hold=t_hold
.csparam t_burst=t_burst
.csparam t_read=t_read
.csparam t_step=t_step
.csparam burst=burst
.csparam carrier=carrier
.csparam pedestal=pedestal
.csparam step=step

* SUPPLY AND REFERENCE
* The AC and DC runs need the tracked operating point at full supply. The transients ramp the supply from zero
* with uic, because an operating point with the test pedestal flowing does not converge.
.param ramp_from={vdd}
vsupply vdd 0 pwl(0 {ramp_from} 1u {vdd})
vground vss 0 0
iiref vdd iref 4u
ciref iref 0 1p

* LOW-POWER PATH
xbias iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen
xrf rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd vss lna_chain
xloop vdet1 vrep1 vdet4 vrep4 vhold1 vhold4 vint vguard sel4 wake trk vbn vbp vdd vss bias_loop
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp vbbp vbbn vdd vss bb_amp
xslicer vbbp vbbn wake vbn vbp dout vdd vss slicer
xtest itest tst1 tst4 aten asel sel4 vbbp vbase1 vbase4 vdet1 vdet4 atest vbn vbp vdd vss test_path
xload dout_load dout vdd vss sg13g2_inv_1
catest atest 0 10p
rmixer rfout 0 50
xw_vdet1 vdet1 vss cparasitic c=15f
xw_vrep1 vrep1 vss cparasitic c=15f
xw_vint vint vss cparasitic c=40f
xw_vguard vguard vss cparasitic c=40f
xw_vbase1 vbase1 vss cparasitic c=20f

* CONTROLS AS WURX_CTRL GIVES THEM IN LOW-POWER MODE
* asel reads the held bias first and the baseband output from t_read on.
von on_src 0 {vdd}
voff off_src 0 0
vtrk trk_src 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+100p} 0)
vtst tst_src 0 {test*vdd}
vasel asel_src 0 pwl(0 {test*vdd} {t_read} {test*vdd} {t_read+100p} 0)
xdet1 on_src det1 pin_drive
xwake on_src wake pin_drive
xen_bias on_src en_bias pin_drive
xamp1 off_src amp1 pin_drive
xdet4 off_src det4 pin_drive
xamp4 off_src amp4 pin_drive
xen23 off_src en23 pin_drive
xsel4 off_src sel4 pin_drive
xen_lna off_src en_lna pin_drive
xtrk trk_src trk pin_drive
xtst1 tst_src tst1 pin_drive
xaten tst_src aten pin_drive
xtst4 off_src tst4 pin_drive
xasel asel_src asel pin_drive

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
* A second det_core in amplifier mode, its base fed from vsweep as vbase feeds the detecting stage, gives the
* model its held-bias to current table at this corner. Idle at 0.6 V in the transients.
vsweep sweep 0 0.6
xfixture fixture_c fixture_b fixture_c fixture_rep fixture_int fixture_guard fixture_hold fixture_base sweep
+ vss vdd vss vbn vbp vdd vss det_core

.options method=gear reltol=1e-4 trtol=2
.control
set wr_vecnames
set wr_singlescale

* MODEL PARAMETERS OF THIS CORNER
op
ac lin 1 $&carrier $&carrier
let base_gain = mag(v(xrf.b1))
echo "base_gain $&base_gain" > responsivity_values.txt
save @q.xfixture.xqdet.qnpn13g2[ic]
dc vsweep 0.5 1.0 2m
wrdata responsivity_bias.txt @q.xfixture.xqdet.qnpn13g2[ic]

* RF SIDE, TEST MODE OFF
alterparam ramp_from=0
reset
save @q.xrf.xstage1.xqdet.qnpn13g2[ic]
let t_stop = t_burst + burst + 1n
tran 1n $&t_stop 0 50n uic
let ic = @q.xrf.xstage1.xqdet.qnpn13g2[ic]
let t_before = t_burst - 500n
let t_last = t_burst + burst - 10n
let t_end = t_burst + burst
meas tran ic_idle avg ic from=$&t_before to=$&t_burst
meas tran ic_burst avg ic from=$&t_last to=$&t_end
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points_per_cycle = mean(in_burst) * length(in_burst) / ((burst - 1n) * carrier)
echo "points_per_cycle = $&points_per_cycle"
let dic_rf = ic_burst - ic_idle
echo "dic_rf $&dic_rf" >> responsivity_values.txt
echo "pin_dbm $&pin_dbm" >> responsivity_values.txt

* TEST SIDE: HELD BIAS, THEN THE INJECTED STEP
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
