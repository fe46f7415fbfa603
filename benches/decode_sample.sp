bugwake decode sample: carrier burst, pattern 1011 and the tester's procedure on the analog level in one netlist
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* A mismatch sample keeps every run in this one netlist, because another netlist draws other mismatch from the same
* seed. procedure=1 adds the tester's procedure in a second hold from t_rehold, as in the whole-circuit deck, and
* tr_tol sets the carrier run.
.param rx_mode=1 pin_dbm=-30 procedure=0 cold=0 tr_tol=0.3
.param t_hold=25u t_burst={t_hold+1u} t_pattern={t_hold+1u} bit=1u t_tail={t_pattern+6u}
.param test=0 pedestal=0.5u step=0 test_step=50n
.param t_track={t_tail+0.5u} t_rehold={t_track+5u}
.param t_select={t_rehold+1u} t_release={t_select+2u} t_step={t_release+4u} t_last={t_step+1.5u}
.param carrier=24.125e9 rf_on=1 amp_rf={rf_on*sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam rx_mode=rx_mode
.csparam procedure=procedure
.csparam cold=cold
.csparam tr_tol=tr_tol
.csparam t_hold=t_hold
.csparam t_burst=t_burst
.csparam t_pattern=t_pattern
.csparam t_tail=t_tail
.csparam t_track=t_track
.csparam t_select=t_select
.csparam t_release=t_release
.csparam t_step=t_step
.csparam t_last=t_last
.csparam pedestal=pedestal
.csparam test_step=test_step
.csparam carrier=carrier

* ANALOG LEVEL
* The control nets are driven as wurx_ctrl drives them in rx_mode, because the logic carries no analog mismatch.
* The burst runs with the test mode off. The pattern run has test_en high from power-up, and in the procedure
* asel is high from t_select to t_release.
xdut rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ vdd vss wurx_analog
xrig vdd vss iref dout atest rfout rst_n bench_rig
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode={rx_mode}
+ test={test} atest={procedure} t_hold={t_hold} t_track={t_track} t_rehold={t_rehold} t_select={t_select}
+ t_release={t_release}

* CARRIER BURST FROM 50 OHM
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+30n} 1 {t_burst+31n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

* TEST INJECTION
iitest vdd itest pwl(0 {test*pedestal} {t_pattern} {test*pedestal} {t_pattern+1n} {test*(pedestal+step)}
+ {t_pattern+bit} {test*(pedestal+step)} {t_pattern+bit+1n} {test*pedestal}
+ {t_pattern+2*bit} {test*pedestal} {t_pattern+2*bit+1n} {test*(pedestal+step)}
+ {t_pattern+4*bit} {test*(pedestal+step)} {t_pattern+4*bit+1n} {test*pedestal}
+ {t_step} {test*pedestal} {t_step+1n} {test*(pedestal+procedure*test_step)})
citest itest 0 1p

* Both runs use the trapezoidal rule at reltol 1e-3, the burst at tr_tol as in the RF deck. Below 0 C the pattern
* run keeps Gear instead, as in the whole-circuit deck. A reset restores these options.
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* RUN 1: CARRIER BURST, TEST MODE OFF
option method=trap reltol=1e-3 trtol=$&tr_tol
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
let t_stop = t_burst + 30.1n
tran 1n $&t_stop 0 50n uic
if rx_mode = 1
  let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
end
let t_before = t_burst - 500n
let t_window = t_burst + 20n
let t_end = t_burst + 30n
meas tran ic_idle avg ic from=$&t_before to=$&t_burst
meas tran ic_burst avg ic from=$&t_window to=$&t_end
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points_per_cycle = mean(in_burst) * length(in_burst) / (29n * carrier)
let dic = ic_burst - ic_idle
let dic_ua = dic * 1e6
let ic_idle_ua = ic_idle * 1e6
echo "ic_idle_ua = $&ic_idle_ua"
echo "dic_ua = $&dic_ua"
echo "points_per_cycle = $&points_per_cycle"

* RUN 2: PATTERN AND PROCEDURE THROUGH THE TEST PATH
alterparam step=$&dic
alterparam rf_on=0
alterparam test=1
reset
if cold = 0
  option method=trap reltol=1e-3 trtol=1
end
save v(dout) v(atest) v(xdut.vdet1) v(xdut.vdet4) v(xdut.vbbp) v(xdut.vbbn)
if procedure = 1
  let t_stop = t_last
else
  let t_stop = t_track
end
tran 1n $&t_stop 0 50n uic
wrdata decode_dout.txt v(dout)
wrdata decode_sample_plot.txt v(xdut.vdet1) v(xdut.vdet4) v(xdut.vbbp) v(xdut.vbbn) v(dout)
echo "t_hold $&t_hold" > decode_times.txt
echo "t_pattern $&t_pattern" >> decode_times.txt
if procedure = 1
  wrdata decode_atest.txt v(atest)
  echo "t_select $&t_select" > decode_procedure.txt
  echo "t_release $&t_release" >> decode_procedure.txt
  echo "t_step $&t_step" >> decode_procedure.txt
  echo "t_last $&t_last" >> decode_procedure.txt
  echo "pedestal $&pedestal" >> decode_procedure.txt
  echo "test_step $&test_step" >> decode_procedure.txt
end
.endc
.end
