bbamp: phase margin of the baseband amplifier's loops

* The loops of bb_amp are the common-mode loops of its two gain stages, from the
* load gates through the loads and rload back to the midpoint. Each is broken
* between mid and load by vprobe and iprobe, a measurement by Tian's method.
* The source degeneration is local series feedback with no node to break.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd vbn 4u
cbias_pin vbn 0 1p
xmbias1 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias2 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias3 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias4 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
ibiasp vbp 0 1u
cbiasp_pin vbp 0 1p
xmbiasp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Common-mode reference as in bb_amp
xmref vcm vcm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmref_tail vcm vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DETECTOR SIDE
* vdet and vrep through R_sh and R_rep, with the det_core decoupling, coupling caps and gate bias
vdet_src vdet_dc 0 {vdd-0.3}
rsh vdet_dc vdet 15k
cdet vdet 0 1p
vrep_src vrep_dc 0 {vdd-0.3}
rrep vrep_dc vrep 150k
xccouple_p vrep gate_p cap_cmim w=57.5u l=57.5u
xccouple_n vdet gate_n cap_cmim w=57.5u l=57.5u
xrgate_p gate_p vcm 0 rhigh w=0.5u l=400u b=3
xrgate_n gate_n vcm 0 rhigh w=0.5u l=400u b=3

* STAGES UNDER TEST
xstage1 gate_p gate_n out1p out1n mid1 load1 vbn vdd 0 bb_amp_stage
vprobe1 load1 mid1 dc 0 ac 0
iprobe1 0 mid1 dc 0 ac 0
xstage2 out1p out1n out2p out2n mid2 load2 vbn vdd 0 bb_amp_stage
vprobe2 load2 mid2 dc 0 ac 0
iprobe2 0 mid2 dc 0 ac 0

* SLICER LOAD
* In hold the storage caps float, so rleak only gives their slicer side a DC level.
xcstore_p out2p voutp cap_cmim w=26u l=26u
xcstore_n out2n voutn cap_cmim w=26u l=26u
rleak_p voutp vcm 1e12
rleak_n voutn vcm 1e12
vwake wake 0 {vdd}
xslicer voutp voutn wake vbn vbp dout vdd 0 slicer
cdout dout 0 5f

* WHOLE AMPLIFIER
* Gain and bandwidth in hold, from vrep1 to the stage 2 outputs
vsel sel4 0 0
vtrk trk 0 0
vamp_det amp_det_dc 0 {vdd-0.3}
ramp_det amp_det_dc amp_vdet1 15k
camp_det amp_vdet1 0 1p
vamp_rep amp_rep_dc 0 dc {vdd-0.3} ac 0
ramp_rep amp_rep_dc amp_vrep1 150k
ramp_det4 vdd amp_vdet4 15k
ramp_rep4 vdd amp_vrep4 150k
xamp amp_vdet1 amp_vrep1 amp_vdet4 amp_vrep4 sel4 wake trk vbn vbp amp_outp amp_outn vdd 0 bb_amp
rleak_amp_p amp_outp 0 1e12
rleak_amp_n amp_outn 0 1e12

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(mid1) v(load1) v(mid2) v(load2) i(vprobe1) i(vprobe2) v(xamp.out2p) v(xamp.out2n)

* voltage injection
alter vprobe1 ac = 1
alter vprobe2 ac = 0
ac dec 20 1k 1g
let vx1 = v(mid1)
let vy1 = v(load1)
alter vprobe1 ac = 0
alter vprobe2 ac = 1
ac dec 20 1k 1g
let vx2 = v(mid2)
let vy2 = v(load2)

* current injection
alter vprobe2 ac = 0
alter iprobe1 ac = 1
ac dec 20 1k 1g
let ip1 = -i(vprobe1)
alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac dec 20 1k 1g
let ip2 = -i(vprobe2)

* Tian combination
let tv1 = -ac1.vx1/ac1.vy1
let ti1 = (1 - ac3.ip1)/ac3.ip1
let loop1 = 1/(1/(1+tv1) + 1/(1+ti1)) - 1
let tv2 = -ac2.vx2/ac2.vy2
let ti2 = (1 - ac4.ip2)/ac4.ip2
let loop2 = 1/(1/(1+tv2) + 1/(1+ti2)) - 1
let mag1 = db(loop1)
let mag2 = db(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac unity1 when mag1=0 fall=1
meas ac unity2 when mag2=0 fall=1
meas ac phase_unity1 find phase1 at=unity1
meas ac phase_unity2 find phase2 at=unity2
let margin1 = 180 + phase_unity1
let margin2 = 180 + phase_unity2
let pm = margin1
if margin2 < margin1
  let pm = margin2
end
echo "pm_deg = $&pm"

* chain gain and bandwidth
alter iprobe2 ac = 0
alter vamp_rep ac = 1
ac dec 20 100 1g
let chain = db(v(xamp.out2p) - v(xamp.out2n))
meas ac gain_db find chain at=100k
let corner_db = gain_db - 3
meas ac bw_hz when chain=corner_db fall=last
meas ac hp_hz when chain=corner_db rise=1
let bw = bw_hz/1e6
let hp = hp_hz/1e3
echo "chain_gain_db = $&gain_db"
echo "chain_bw_mhz = $&bw"
echo "chain_hp_khz = $&hp"
.endc
.end
