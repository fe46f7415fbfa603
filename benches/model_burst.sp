bugwake model: detector current change of carrier bursts at the lock point in one mode
.include circuits/lna_chain.sp
.include benches/model_chain.sp

.param rx_mode=1 drive=0.3 pin_high=-30 pin_low=-50 bound_points=32
.param carrier=24.125e9 t_idle=4n burst=30n
.param amp_high={sqrt(8*50*1e-3*10**(pin_high/10))} amp_low={sqrt(8*50*1e-3*10**(pin_low/10))}
.csparam rx_mode=rx_mode
.csparam bound_points=bound_points
.csparam carrier=carrier
.csparam t_idle=t_idle
.csparam burst=burst
.csparam amp_low=amp_low

* DETECTOR CHAIN
* The baseband and slicer are left off, because their load on vdet moved the low-power change by 0.01% and cost
* a third of the run.
vdd vdd 0 {vdd}
vhold_drive hold_drive 0 {drive}
xchain rfin vdet1 vrep1 vdet4 vrep4 hold_drive vbn vbp sel4 wake trk_bb vdd detector_chain rx_mode={rx_mode}

* CARRIER BURST FROM 50 OHM
vamp amp_node 0 {amp_high}
venvelope envelope 0 pwl(0 0 {t_idle} 0 {t_idle+1n} 1 {t_idle+burst} 1 {t_idle+burst+1n} 0)
brf rf_src 0 v=v(amp_node)*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

.control
set num_threads=1

* The step bound holds for the whole run, so the run is kept short around its burst. Boosted mode runs a second
* burst at pin_low, where the change is in the square-law region.
if rx_mode = 1
  save @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  save @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ic]
end
let max_step = 1 / (bound_points * carrier)
let t_stop = t_idle + burst + 0.1n
let t_last = t_idle + burst - 10n
let t_end = t_idle + burst
let t_start = t_idle - 2n
let runs = rx_mode
let run = 0
while run < runs
  if run = 1
    alter vamp dc = $&amp_low
  end
  tran 1p $&t_stop 0 $&max_step
  if rx_mode = 1
    let ic = @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ic]
  else
    let ic = @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ic]
  end
  meas tran ic_idle avg ic from=$&t_start to=$&t_idle
  meas tran ic_burst avg ic from=$&t_last to=$&t_end
  let dic_ua = (ic_burst - ic_idle) * 1e6
  let in_burst = (time ge t_idle + 1n) * (time le t_end)
  let points_per_cycle = mean(in_burst) * length(in_burst) / ((burst - 1n) * carrier)
  if run = 0
    echo "dic_high_ua = $&dic_ua"
    echo "points_high = $&points_per_cycle"
  else
    echo "dic_low_ua = $&dic_ua"
    echo "points_low = $&points_per_cycle"
  end
  destroy all
  let run = run + 1
end
.endc
.end
