bugwake decode: pattern 1011 at 1 Mb/s at the detector current change of a carrier burst, then the tester's procedure
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* step is the change that the RF deck measured. cold=1 marks a run below 0 C. procedure=1 adds the tester's
* procedure in a second hold: hold falls at t_track after the pattern's tail and rises again at t_rehold. The
* pattern's own hold will not do, because 8 us after a -30 dBm pattern the baseband still recovers from its '1's
* through the coupling (vbbp - vbbn near -0.55 V at tt) and passes a sixth of its step, while tracking pre-charges
* it again.
.param rx_mode=1 step=0 procedure=0 cold=0
.param t_hold=25u t_pattern={t_hold+1u} bit=1u t_tail={t_pattern+6u}
.param pedestal=0.5u test_step=50n
.param t_track={t_tail+0.5u} t_rehold={t_track+5u}
.param t_select={t_rehold+1u} t_release={t_select+2u} t_step={t_release+4u} t_last={t_step+1.5u}
.csparam procedure=procedure
.csparam cold=cold
.csparam t_hold=t_hold
.csparam t_pattern=t_pattern
.csparam t_tail=t_tail
.csparam t_track=t_track
.csparam t_select=t_select
.csparam t_release=t_release
.csparam t_step=t_step
.csparam t_last=t_last
.csparam pedestal=pedestal
.csparam test_step=test_step

* DEVICE UNDER TEST
* test_en is high from power-up, so the pedestal flows while the loop tracks. In the procedure atest_sel is high
* from t_select to t_release, where atest reads the held bias, and the step comes 4 us after it falls.
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={rx_mode} test=1 atest={procedure}
+ t_hold={t_hold} t_track={t_track} t_rehold={t_rehold} t_select={t_select} t_release={t_release}
rsource rfin 0 50

* TEST INJECTION
* The pedestal flows from power-up through citest at the pin, the itest source that the datasheet's Pins table names.
* The pattern rides on it at the measured current change, and the procedure's step at t_step.
iitest vdd itest pwl(0 {pedestal} {t_pattern} {pedestal} {t_pattern+1n} {pedestal+step}
+ {t_pattern+bit} {pedestal+step} {t_pattern+bit+1n} {pedestal}
+ {t_pattern+2*bit} {pedestal} {t_pattern+2*bit+1n} {pedestal+step}
+ {t_pattern+4*bit} {pedestal+step} {t_pattern+4*bit+1n} {pedestal}
+ {t_step} {pedestal} {t_step+1n} {pedestal+procedure*test_step})
citest itest 0 1p

* No figure of this deck is compared with the model, so it runs the trapezoidal rule at reltol 1e-3. Below 0 C it
* keeps Gear instead, because the trapezoidal rule stalls npn13G2's self-heating while the whole circuit ramps up
* in reset.
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
if cold = 0
  option method=trap reltol=1e-3 trtol=1
end
save v(dout) v(atest) v(xdut.xanalog.vdet1) v(xdut.xanalog.vdet4) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn)
if procedure = 1
  let t_stop = t_last
else
  let t_stop = t_track
end
tran 1n $&t_stop 0 50n uic
wrdata decode_dout.txt v(dout)
wrdata decode_plot.txt v(xdut.xanalog.vdet1) v(xdut.xanalog.vdet4) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn) v(dout)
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
