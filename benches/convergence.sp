bugwake carrier convergence: detector current change of a burst at an integration setting and at half its step
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* A step bound holds for a whole run, so this run is kept short around its burst, as the RF side of the
* responsivity deck is. It starts at the lock point, holds at 1 ns and carries the burst from 4 ns. The
* trapezoidal rule runs at rel_tol and tr_tol, with the step at most 1/bound_points of a cycle unless that is 0.
.param rx_mode=1 pin_dbm=-30 rel_tol=1e-3 tr_tol=1 bound_points=0
.param t_hold=1n t_burst=4n
.param carrier=24.125e9 amp_rf={sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam rx_mode=rx_mode
.csparam rel_tol=rel_tol
.csparam tr_tol=tr_tol
.csparam bound_points=bound_points
.csparam t_hold=t_hold
.csparam t_burst=t_burst
.csparam carrier=carrier

* ANALOG LEVEL
xdut rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ vdd vss wurx_analog
xrig vdd vss iref dout atest rfout rst_n bench_rig start=1
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode={rx_mode}
+ start=1 t_ramp=0.5n t_hold={t_hold}
iitest vdd itest 0
citest itest 0 1p

* CARRIER BURST FROM 50 OHM
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+30n} 1 {t_burst+31n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

.control
* SETTING
option method=trap reltol=$&rel_tol trtol=$&tr_tol
let max_step = 1n
if bound_points > 0
  let max_step = 1 / (bound_points * carrier)
end
let t_stop = t_burst + 30.1n
let t_idle = t_hold + 1n
let t_last = t_burst + 20n
let t_end = t_burst + 30n

* AT THE SETTING
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
tran 1n $&t_stop 0 $&max_step
if rx_mode = 1
  let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
end
meas tran ic_idle avg ic from=$&t_idle to=$&t_burst
meas tran ic_burst avg ic from=$&t_last to=$&t_end
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points = mean(in_burst) * length(in_burst)
let points_per_cycle = points / (29n * carrier)
let dic = ic_burst - ic_idle
let dic_ua = dic * 1e6
echo "points_per_cycle = $&points_per_cycle"
echo "dic_ua = $&dic_ua"
set dic_first = "$&dic_ua"

* AT HALF THE MEAN STEP OF THE BURST
let max_step = 29n / (2 * points)
tran 1n $&t_stop 0 $&max_step
if rx_mode = 1
  let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
end
meas tran ic_idle avg ic from=$&t_idle to=$&t_burst
meas tran ic_burst avg ic from=$&t_last to=$&t_end
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points_per_cycle_half = mean(in_burst) * length(in_burst) / (29n * carrier)
let dic_half_ua = (ic_burst - ic_idle) * 1e6
let change_db = 20 * log10(dic_half_ua / $dic_first)
echo "points_per_cycle_half = $&points_per_cycle_half"
echo "dic_half_ua = $&dic_half_ua"
echo "change_db = $&change_db"
.endc
.end
