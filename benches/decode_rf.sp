bugwake decode, RF path: detector current change of a carrier burst with the blocks that load the detector
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1 pin_dbm=-30 tr_tol=0.3 halved=0
.param t_hold=25u t_burst={t_hold+1u}
.param carrier=24.125e9 amp_rf={sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam rx_mode=rx_mode
.csparam tr_tol=tr_tol
.csparam halved=halved
.csparam t_burst=t_burst
.csparam carrier=carrier

* ANALOG LEVEL
* The control nets are driven as wurx_ctrl gives them in rx_mode, because the logic does not load the RF path
* and takes about half of every whole-circuit step.
xdut rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ vdd vss wurx_analog
xrig vdd vss iref dout atest rfout rst_n bench_rig
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode={rx_mode}
+ t_hold={t_hold}
iitest vdd itest 0
citest itest 0 1p

* CARRIER BURST FROM 50 OHM
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+30n} 1 {t_burst+31n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

* CARRIER SETTING
* The trapezoidal rule at reltol 1e-3 and tr_tol, which decode.py sets for each point. With halved=1 the burst
* runs again at an eighth of tr_tol, which halves the step, because the rule's truncation error grows with its cube
* (make convergence).
.options method=trap reltol=1e-3
.control
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
let t_stop = t_burst + 30.1n
let t_before = t_burst - 500n
let t_last = t_burst + 20n
let t_end = t_burst + 30n
set runs = ( $&tr_tol )
if halved = 1
  let tr_tol_half = tr_tol / 8
  set runs = ( $&tr_tol $&tr_tol_half )
end
set first = 1
foreach tolerance $runs
  option trtol=$tolerance
  tran 1n $&t_stop 0 50n uic
  if rx_mode = 1
    let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
  else
    let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
  end
  meas tran ic_idle avg ic from=$&t_before to=$&t_burst
  meas tran ic_burst avg ic from=$&t_last to=$&t_end
  let in_burst = (time ge t_burst + 1n) * (time le t_end)
  let points_per_cycle = mean(in_burst) * length(in_burst) / (29n * carrier)
  let dic_ua = (ic_burst - ic_idle) * 1e6
  let ic_idle_ua = ic_idle * 1e6
  if $first = 1
    echo "ic_idle_ua = $&ic_idle_ua"
    echo "dic_ua = $&dic_ua"
    echo "points_per_cycle = $&points_per_cycle"
    set dic_first = "$&dic_ua"
  else
    let change_db = 20 * log10(dic_ua / $dic_first)
    echo "dic_half_ua = $&dic_ua"
    echo "points_per_cycle_half = $&points_per_cycle"
    echo "change_db = $&change_db"
  end
  set first = 0
end
.endc
.end
