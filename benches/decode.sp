bugwake decode: pattern 1011 at 1 Mb/s at the detector current change of a carrier burst
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* With burst_run=0 the carrier run is left out and step is given, as the measured change of the RF path deck.
* cold=1 marks a run below 0 C.
.param rx_mode=1 pin_dbm=-30 burst_run=1 cold=0
.param t_hold=25u t_burst={t_hold+1u} t_pattern={t_hold+1u} bit=1u
.param pedestal=0.5u step=0 test=0
.param carrier=24.125e9 rf_on=1 amp_rf={rf_on*sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam rx_mode=rx_mode
.csparam burst_run=burst_run
.csparam cold=cold
.csparam t_hold=t_hold
.csparam t_burst=t_burst
.csparam t_pattern=t_pattern
.csparam carrier=carrier

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={rx_mode} test={test} t_hold={t_hold}

* CARRIER BURST FROM 50 OHM
* 30 ns at pin_dbm with 1 ns envelope edges. The source is ideal behind its 50 ohm, so amp_rf is the open-circuit
* peak of the available power.
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+30n} 1 {t_burst+31n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

* TEST INJECTION
* A pedestal of at most 1 uA flows from power-up. The pattern 1011 rides on it at the measured current change.
iitest vdd itest pwl(0 {test*pedestal} {t_pattern} {test*pedestal} {t_pattern+1n} {test*pedestal+step}
+ {t_pattern+bit} {test*pedestal+step} {t_pattern+bit+1n} {test*pedestal}
+ {t_pattern+2*bit} {test*pedestal} {t_pattern+2*bit+1n} {test*pedestal+step}
+ {t_pattern+4*bit} {test*pedestal+step} {t_pattern+4*bit+1n} {test*pedestal})
citest itest 0 1p

* No figure of this deck is compared with the model, so both runs use the trapezoidal rule at reltol 1e-3, with
* trtol 0.3 in the carrier run. Below 0 C the pattern run keeps these options instead, because the trapezoidal
* rule stalls npn13G2's self-heating while the whole circuit ramps up in reset. A reset restores them.
.options method=gear reltol=1e-4
.control
save @q.xdut.xanalog.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xanalog.xrf.xstage4.xqdet.qnpn13g2[ic] v(dout)
set wr_vecnames
set wr_singlescale

* RUN 1: CARRIER BURST, TEST MODE OFF
if burst_run = 1
  option method=trap reltol=1e-3 trtol=0.3
  let t_stop = t_burst + 30.1n
  tran 1n $&t_stop 0 50n uic
  if rx_mode = 1
    let ic = @q.xdut.xanalog.xrf.xstage1.xqdet.qnpn13g2[ic]
  else
    let ic = @q.xdut.xanalog.xrf.xstage4.xqdet.qnpn13g2[ic]
  end
  let t_before = t_burst - 500n
  let t_last = t_burst + 20n
  let t_end = t_burst + 30n
  meas tran ic_idle avg ic from=$&t_before to=$&t_burst
  meas tran ic_burst avg ic from=$&t_last to=$&t_end
  let in_burst = (time ge t_burst + 1n) * (time le t_end)
  let points_per_cycle = mean(in_burst) * length(in_burst) / (29n * carrier)
  let dic = ic_burst - ic_idle
  let dic_ua = dic * 1e6
  let ic_idle_ua = ic_idle * 1e6
  echo "ic_idle_ua = $&ic_idle_ua"
  echo "dic_ua = $&dic_ua"
  echo "points_per_cycle = $&points_per_cycle"
  alterparam step=$&dic
end

* RUN 2: PATTERN THROUGH THE TEST PATH
alterparam rf_on=0
alterparam test=1
reset
if cold = 0
  option method=trap reltol=1e-3 trtol=1
end
save v(dout) v(xdut.xanalog.vdet1) v(xdut.xanalog.vdet4) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn)
let t_stop = t_pattern + 6.5u
tran 1n $&t_stop 0 50n uic
wrdata decode_dout.txt v(dout)
wrdata decode_plot.txt v(xdut.xanalog.vdet1) v(xdut.xanalog.vdet4) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn) v(dout)
echo "t_hold $&t_hold" > decode_times.txt
echo "t_pattern $&t_pattern" >> decode_times.txt
.endc
.end
