* DETECTOR CHAIN OF THE MODEL BENCH
* The RF path with the bias generator, driven as wurx_ctrl drives it in rx_mode through 100 Ohm. The core's trk
* stays high so that the hold drive reaches the base, while trk_bb, for the baseband, stays low as in hold. The
* hold drive stands in for the bias loop at its lock point, which the stage deck searches.
.subckt detector_chain rfin vdet1 vrep1 vdet4 vrep4 hold_drive vbn vbp sel4 wake trk_bb vdd rx_mode=1
.param is_det1={rx_mode == 1 ? 1 : 0} is_det4={rx_mode == 2 ? 1 : 0}

* BIAS
iiref 0 iref dc 4u
cpin_iref iref 0 1p
xbias iref en_bias en_lna vbn vbp vb_lna vdd 0 bias_gen

* CONTROLS
vdrive_det1 drive_det1 0 {is_det1*vdd}
vdrive_det4 drive_det4 0 {is_det4*vdd}
vdrive_on drive_on 0 {vdd}
rdrive_det1 drive_det1 det1 100
rdrive_amp1 drive_det4 amp1 100
rdrive_det4 drive_det4 det4 100
rdrive_amp4 amp4 0 100
rdrive_en23 drive_det4 en23 100
rdrive_sel4 drive_det4 sel4 100
rdrive_en_lna drive_det4 en_lna 100
rdrive_wake drive_on wake 100
rdrive_bias drive_on en_bias 100
rdrive_trk drive_on trk 100
rdrive_trk_bb trk_bb 0 100

* HOLD DRIVE
rhold_drive hold_drive vint 1k
rguard_drive hold_drive vguard 1k

* RF PATH
xrf rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd 0 lna_chain
rmixer rfout 0 50

* WIRE LOADS AS ON THE ANALOG LEVEL
xw_vdet1 vdet1 0 cparasitic c=15f
xw_vrep1 vrep1 0 cparasitic c=15f
xw_vdet4 vdet4 0 cparasitic c=45f
xw_vrep4 vrep4 0 cparasitic c=45f
xw_vbase1 vbase1 0 cparasitic c=20f
xw_vbase4 vbase4 0 cparasitic c=50f
.ends detector_chain
