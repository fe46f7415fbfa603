bugwake model: lock point, ceiling, gains and noise of the detector chain in one mode
.include circuits/lna_chain.sp
.include benches/model_chain.sp

.param rx_mode=1 carrier=24.125e9
.csparam rx_mode=rx_mode
.csparam carrier=carrier
.csparam vdd_level={vdd}

* DETECTOR CHAIN AND BASEBAND
vdd vdd 0 {vdd}
vhold_drive hold_drive 0 0.3
xchain rfin vdet1 vrep1 vdet4 vrep4 hold_drive vbn vbp sel4 wake trk_bb vdd detector_chain rx_mode={rx_mode}
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk_bb vbn vbp vbbp vbbn vdd 0 bb_amp
xslicer vbbp vbbn wake vbn vbp dout vdd 0 slicer
xw_vbbp vbbp 0 cparasitic c=10f
xw_vbbn vbbn 0 cparasitic c=10f
cdout dout 0 5f

* SOURCE FROM 50 OHM
vac rf_src 0 dc 0 ac 1
rsource rf_src rfin 50

* PROBE CURRENTS
* One AC current of 1 A into the detecting stage's vdet, switched on below, for its impedance and as the input of
* the baseband noise run.
iprobe1 0 vdet1 dc 0 ac 0
iprobe4 0 vdet4 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* LOCK POINT
save v(vdet1) v(vrep1) v(vdet4) v(vrep4) v(hold_drive)
dc vhold_drive 0.05 0.7 0.002
if rx_mode = 1
  let offset = v(vdet1) - v(vrep1)
else
  let offset = v(vdet4) - v(vrep4)
end
meas dc drive_lock find v(hold_drive) when offset=0
echo "drive_lock = $&drive_lock"
set lock_drive = $&drive_lock
destroy all
alter vhold_drive dc = $lock_drive

* OPERATING POINT
save all
op
if rx_mode = 1
  let ic0 = @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ic]
  let ib0 = @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ib]
  let vdet0 = v(vdet1)
  let vb0 = v(xchain.xrf.b1)
  let vfeed0 = v(xchain.vbase1)
else
  let ic0 = @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ic]
  let ib0 = @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ib]
  let vdet0 = v(vdet4)
  let vb0 = v(xchain.xrf.b4)
  let vfeed0 = v(xchain.vbase4)
end
echo "ic0 = $&ic0"
echo "ib0 = $&ib0"
echo "vdet0 = $&vdet0"
echo "vb0 = $&vb0"
echo "vfeed0 = $&vfeed0"
destroy all

* SLOPE, COLLECTOR CEILING AND HELD-BIAS TABLE
* The hold drive rises from below the lock point until the detector saturates, where vdet stops falling and the
* collector current stops rising. The sweep starts 50 mV low, so that the tester's table also covers a held bias
* that a die's mismatch or the test pedestal moves.
if rx_mode = 1
  save @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ic] v(vdet1) v(xchain.xrf.b1) v(xchain.vbase1)
else
  save @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ic] v(vdet4) v(xchain.xrf.b4) v(xchain.vbase4)
end
let sweep_start = $lock_drive - 0.05
let sweep_stop = vdd_level - 0.1
dc vhold_drive $&sweep_start $&sweep_stop 0.001
if rx_mode = 1
  let ic_sweep = @q.xchain.xrf.xstage1.xqdet.qnpn13g2[ic]
  let vdet_sweep = v(vdet1)
  let vb_sweep = v(xchain.xrf.b1)
  let vfeed_sweep = v(xchain.vbase1)
else
  let ic_sweep = @q.xchain.xrf.xstage4.xqdet.qnpn13g2[ic]
  let vdet_sweep = v(vdet4)
  let vb_sweep = v(xchain.xrf.b4)
  let vfeed_sweep = v(xchain.vbase4)
end
wrdata model_sweep.txt ic_sweep vdet_sweep vb_sweep vfeed_sweep
destroy all
alter vhold_drive dc = $lock_drive

* GAIN TO THE DETECTING BASE
save all
ac lin 1 $&carrier $&carrier
if rx_mode = 1
  let base_gain = mag(v(xchain.xrf.b1))
else
  let base_gain = mag(v(xchain.xrf.b4))
end
echo "base_gain = $&base_gain"
destroy all

* RF NOISE AT THE DETECTING BASE
let f_high = carrier * 1.001
if rx_mode = 1
  noise v(xchain.xrf.b1) vac lin 2 $&carrier $&f_high
else
  noise v(xchain.xrf.b4) vac lin 2 $&carrier $&f_high
end
setplot noise1
let base_noise = onoise_spectrum[0]
echo "base_noise = $&base_noise"
destroy all

* VDET IMPEDANCE AND TRANSIMPEDANCE
alter @vac[acmag] = 0
if rx_mode = 1
  alter @iprobe1[acmag] = 1
  save v(vdet1) v(vbbp) v(vbbn)
  ac dec 20 1k 1g
  let z_vdet = mag(v(vdet1))
else
  alter @iprobe4[acmag] = 1
  save v(vdet4) v(vbbp) v(vbbn)
  ac dec 20 1k 1g
  let z_vdet = mag(v(vdet4))
end
let z_baseband = mag(v(vbbp) - v(vbbn))
wrdata model_impedance.txt z_vdet z_baseband
destroy all

* BASEBAND NOISE
if rx_mode = 1
  noise v(vbbp, vbbn) iprobe1 dec 20 1k 10meg
else
  noise v(vbbp, vbbn) iprobe4 dec 20 1k 10meg
end
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
