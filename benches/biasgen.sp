bugwake biasgen: phase margin of the beta helper in bias_gen with four stage base feeds on vb_lna
.include benches/pins.sp

* DEVICE UNDER TEST
xdut iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 4u
ciref iref 0 1p
vbias bias_src 0 {vdd}
vlna lna_src 0 {vdd}
xbias bias_src en_bias pin_drive
xlna lna_src en_lna pin_drive
xw_vb_lna vb_lna vss cparasitic c=60f

* STAGE BASE FEEDS
* All four stages amplify, as in LNA mode. Collectors reach vdd through their load coils.
.subckt detector_load vb_lna vdd vss
xstage c b vdet vrep vss vss vhold vbase vb_lna vss vdd vss vss vdd vdd vss det_core
xcoil vdet c coil l=300p
xw_b b vss cparasitic c=50f
.ends detector_load
.subckt amplifier_load vb_lna vdd vss
xstage c b vb_lna vdd vdd vss lna_stage
xcoil vdd c coil l=300p
xw_b b vss cparasitic c=50f
.ends amplifier_load
xstage1 vb_lna vdd vss detector_load
xstage2 vb_lna vdd vss amplifier_load
xstage3 vb_lna vdd vss amplifier_load
xstage4 vb_lna vdd vss detector_load

* LOOP-GAIN PROBE
* A measurement at the loop break, the gate of xmdrive (Tian's two injections). The break lies inside bias_gen,
* so the control section loads a copy of the run whose xmdrive gate is moved onto xdut.drive_gate. Without that
* copy the probe hangs unconnected and changes nothing.
vprobe xdut.drive_gate xdut.error dc 0 ac 1
iprobe 0 xdut.drive_gate dc 0 ac 0

.options method=gear reltol=1e-4
.control
shell cp cells.spice cells_probed.spice
shell cp run.sp probed.sp
shell sed -i -e "/^xmdrive /s/ error / drive_gate /" cells_probed.spice
shell sed -i -e "s/^[.]include cells[.]spice/.include cells_probed.spice/" -e "/^[.]control/,/^[.]endc/d" probed.sp
source probed.sp
save v(xdut.drive_gate) i(vprobe)

* VOLTAGE INJECTION
ac dec 40 1k 10g

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g

* RETURN RATIO
let v1 = ac1.v(xdut.drive_gate)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(xdut.drive_gate)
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
