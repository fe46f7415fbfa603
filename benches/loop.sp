bugwake loop: bias-loop phase margin while tracking, with the baseband amplifier attached and pre-charging
.include benches/pins.sp

.param rx_mode=1
.param boosted={floor(rx_mode/2)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 4u
ciref iref 0 1p
xbias iref vdd en_lna vbn vbp vb_lna vdd vss bias_gen

* CONTROLS
* Low-power mode (rx_mode 1) detects in stage 1, boosted mode (rx_mode 2) in stage 4 with stage 1 amplifying.
vdet1 det1_src 0 {(1-boosted)*vdd}
vamp1 amp1_src 0 {boosted*vdd}
vdet4 det4_src 0 {boosted*vdd}
vsel4 sel4_src 0 {boosted*vdd}
von on_src 0 {vdd}
voff off_src 0 0
xdet1 det1_src det1 pin_drive
xamp1 amp1_src amp1 pin_drive
xdet4 det4_src det4 pin_drive
xsel4 sel4_src sel4 pin_drive
xlna sel4_src en_lna pin_drive
xwake on_src wake pin_drive
xtrk on_src trk pin_drive
xamp4 off_src amp4 pin_drive

* DETECTOR STAGES
* The bases see their R_b feed and the stray capacitance of the interstage coupling only.
xstage1 c1 b1 vdet1 vrep1 vint vguard vhold1 vbase1 vb_lna det1 amp1 trk vbn vbp vdd vss det_core
xcoil1 vdet1 c1 coil l=300p
xw_b1 b1 vss cparasitic c=50f
xstage4 c4 b4 vdet4 vrep4 vint vguard vhold4 vbase4 vb_lna det4 amp4 trk vbn vbp vdd vss det_core
xcoil4 vdet4 c4 coil l=300p
xw_b4 b4 vss cparasitic c=50f

* BIAS LOOP AND BASEBAND
xloop vdet1 vrep1 vdet4 vrep4 vhold1 vhold4 vint_ota vguard sel4 wake trk vbn vbp vdd vss bias_loop
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp vbbp vbbn vdd vss bb_amp
xw_vdet1 vdet1 vss cparasitic c=15f
xw_vrep1 vrep1 vss cparasitic c=15f
xw_vdet4 vdet4 vss cparasitic c=45f
xw_vrep4 vrep4 vss cparasitic c=45f
xw_vint_ota vint_ota vss cparasitic c=20f
xw_vint vint vss cparasitic c=20f
xw_vguard vguard vss cparasitic c=40f
xw_vbbp vbbp vss cparasitic c=10f
xw_vbbn vbbn vss cparasitic c=10f

* LOOP-GAIN PROBE
* A measurement at the loop break, vint between the OTA and the hold switches (Tian's two injections).
vprobe vint vint_ota dc 0 ac 1
iprobe 0 vint dc 0 ac 0

* The extracted core's operating point at ss_cold in boosted mode failed every gmin and source step. A 1 TOhm
* shunt on every node lets it converge, and moves the margin by 0.15 deg against the schematic core.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(vint) i(vprobe)

* VOLTAGE INJECTION
ac dec 40 10 1g

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g

* RETURN RATIO
let v1 = ac1.v(vint)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(vint)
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
