lna: S-parameters and stability of the RF chain in LNA and boosted modes

.include circuits/lna_chain.sp
.include circuits/lna_stage.sp
.include circuits/coil.sp
.include circuits/bias_gen.sp
.csparam vdd_level = {vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref 0 iref dc 4u
cpin_iref iref 0 1p
xbias iref en_bias en_lna vbn vbp vb_lna vdd 0 bias_gen

* CONTROLS
* Static levels through 100 Ohm drivers, because only the operating point matters here.
vdrive_amp1 drive_amp1 0 {vdd}
vdrive_en23 drive_en23 0 {vdd}
vdrive_amp4 drive_amp4 0 {vdd}
vdrive_det4 drive_det4 0 0
vdrive_trk drive_trk 0 0
vdrive_bias drive_bias 0 {vdd}
rdrive_amp1 drive_amp1 amp1 100
rdrive_en23 drive_en23 en23 100
rdrive_amp4 drive_amp4 amp4 100
rdrive_det4 drive_det4 det4 100
rdrive_trk drive_trk trk 100
rdrive_det1 det1 0 100
rdrive_en_bias drive_bias en_bias 100
rdrive_en_lna drive_bias en_lna 100

* HOLD DRIVE
* Stands in for the bias loop. The search below sets vint so that vdet4 sits at vrep4, which is the loop's lock point.
vhold_drive hold_drive 0 0.3
rhold_drive hold_drive vint 1k
rguard_drive hold_drive vguard 1k

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd 0 lna_chain

.control
set num_threads=1

* LNA MODE
* Step of 125 MHz so that point 185 falls on 24.125 GHz.
sp lin 793 1e9 100e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*s11_conj) + mag(S_1_2*S_2_1))
let gain = db(S_2_1)
let gain_db = gain[185]
let mu_min = minimum(mu)

* BOOSTED MODE
alter vdrive_amp4 dc = 0
alter vdrive_det4 dc = $&vdd_level
alter vdrive_trk dc = $&vdd_level
save v(vdet4) v(vrep4) v(vint)
dc vhold_drive 0.05 0.6 0.005
let offset = v(vdet4) - v(vrep4)
meas dc vint_lock find v(vint) when offset=0
alter vhold_drive dc = $&vint_lock
* The S-parameter analysis writes nothing unless every vector is saved, so the DC save list is undone.
save all
sp lin 793 1e9 100e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*s11_conj) + mag(S_1_2*S_2_1))
let mu_min_boost = minimum(mu)

echo "gain_db = $&sp1.gain_db"
echo "mu_min = $&sp1.mu_min"
echo "mu_min_boost = $&mu_min_boost"
.endc

.end
