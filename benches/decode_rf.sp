bugwake decode, RF path: detector current change of a carrier burst with the blocks that load the detector
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1 pin_dbm=-30
.param t_hold=25u t_burst={t_hold+1u}
.param carrier=24.125e9 amp_rf={sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam rx_mode=rx_mode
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

* trtol 0.3 gives about 28 points a cycle at -30 dBm in low-power mode, where the change moves by less than 0.2 dB
* when the step is halved (make convergence). trtol 1 gave 18 points and moved it by 0.35 dB. At -15 dBm in
* boosted mode the change (67 uA at tt) exceeds vdd/R_sh - I_c0, so vdet is still falling through the window,
* and it rises by 0.2 dB when the step is halved. The injected step there errs low.
.options method=trap reltol=1e-3 trtol=0.3
.control
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
let t_stop = t_burst + 30.1n
tran 1n $&t_stop 0 50n uic
if rx_mode = 1
  let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
end
let t_before = t_burst - 500n
let t_last = t_burst + 20n
let t_end = t_burst + 30n
meas tran ic_idle avg ic from=$&t_before to=$&t_burst
meas tran ic_burst avg ic from=$&t_last to=$&t_end
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points_per_cycle = mean(in_burst) * length(in_burst) / (29n * carrier)
let dic_ua = (ic_burst - ic_idle) * 1e6
let ic_idle_ua = ic_idle * 1e6
echo "ic_idle_ua = $&ic_idle_ua"
echo "dic_ua = $&dic_ua"
echo "points_per_cycle = $&points_per_cycle"
.endc
.end
