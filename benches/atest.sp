bugwake atest: phase margin of the analog test buffer with the tester load on atest
.include benches/pins.sp

.param atest_sel=0

* DEVICE UNDER TEST
xdut itest tst1 tst4 aten asel sel4 vbb vbase1 vbase4 vdet1 vdet4 atest vbn vbp vdd vss test_path
vsupply vdd 0 {vdd}
vground vss 0 0
catest atest vss 10p

* BIAS
xbias iref vdd vss vbn vbp vb_lna vdd vss bias_gen
iiref vdd iref 4u
ciref iref 0 1p

* CONTROLS
vaten aten_src 0 {vdd}
vasel asel_src 0 {atest_sel*vdd}
vsel4 sel4_src 0 0
vtst tst_src 0 0
xaten aten_src aten pin_drive
xasel asel_src asel pin_drive
xsel4 sel4_src sel4 pin_drive
xtst1 tst_src tst1 pin_drive
xtst4 tst_src tst4 pin_drive

* BUFFER SOURCES
* vbase is the det_core follower output (about 4 kOhm at 8 uA) with its 10 pF. bb_amp tracks, so vbb sits at its
* pre-charge level, the baseline that a reading starts from. In hold it would float wherever leakage put it.
vbase_src base_src 0 0.75
rbase1 base_src vbase1 4k
cbase1 vbase1 vss 10p
rbase4 base_src vbase4 4k
cbase4 vbase4 vss 10p
vshunt shunt_src 0 {vdd-0.3}
rdet1 shunt_src vdet1 15k
rrep1 shunt_src vrep1 15k
rdet4 shunt_src vdet4 15k
rrep4 shunt_src vrep4 15k
xbb vdet1 vrep1 vdet4 vrep4 sel4 vdd vdd vbn vbp vbb vbbn vdd vss bb_amp
xw_vbb vbb vss cparasitic c=10f
xw_vbbn vbbn vss cparasitic c=10f
iitest vdd itest 0.5u
citest itest 0 1p

* LOOP-GAIN PROBE
* A measurement at the loop break, the gate of xmin_neg (Tian's two injections). The break lies inside test_path,
* so the control section loads a copy of the run whose xmin_neg gate is moved onto xdut.feedback. Without that
* copy the probe hangs unconnected and changes nothing.
vprobe xdut.feedback atest dc 0 ac 1
iprobe 0 xdut.feedback dc 0 ac 0

.options method=gear reltol=1e-4
.control
shell cp cells.spice cells_probed.spice
shell cp run.sp probed.sp
shell sed -i -e "/^xmin_neg /s/ atest / feedback /" cells_probed.spice
shell sed -i -e "s/^[.]include cells[.]spice/.include cells_probed.spice/" -e "/^[.]control/,/^[.]endc/d" probed.sp
source probed.sp
save v(xdut.feedback) i(vprobe)

* VOLTAGE INJECTION
ac dec 40 1k 10g

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g

* RETURN RATIO
let v1 = ac1.v(xdut.feedback)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(xdut.feedback)
let i2 = ac2.i(vprobe)
let loop_gain = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let pm_deg = 180 + phase_unity
let dc_gain_db = gain_db[0]
let f_unity_mhz = f_unity/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
