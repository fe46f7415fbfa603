.subckt bb_amp_stage inp inn outp outn mid load vbias vdd vss
* INPUT PAIR
xmpair_p outn inp srcp vss sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  ; 2 uA, V_GS 0.29 V at tt
xmpair_n outp inn srcn vss sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xrdegen srcp srcn vss rppd w=0.5u l=11u b=2  ; 17.5 kOhm

* SPLIT TAIL
xmtail_p1 srcp vbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; unit, 1 uA
xmtail_p2 srcp vbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail_n1 srcn vbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail_n2 srcn vbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* LOADS
* The load gates take the common mode from the midpoint of rload, so the
* outputs sit one V_SG below vdd and rload alone carries the signal.
xmload_p outp load vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 2 uA, outputs at 0.71 V at tt
xmload_n outn load vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrload_p outp mid vss rppd w=0.5u l=187u b=3  ; 380 kOhm, stage gain near 7 at tt
xrload_n outn mid vss rppd w=0.5u l=187u b=3
* cbypass puts a zero on the common-mode loop near its crossover and also
* trims the differential bandwidth.
xcbypass_p outp mid cap_cmim w=5.2u l=5.2u  ; 40 fF
xcbypass_n outn mid cap_cmim w=5.2u l=5.2u
xcwire_p outp vss cparasitic c=10f
xcwire_n outn vss cparasitic c=10f
.ends bb_amp_stage

.subckt bb_amp vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp voutp voutn vdd vss
* CONTROL BUFFERS
xmwake_bn wake_b wake vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmwake_bp wake_b wake vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmwake_on_n wake_on wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmwake_on_p wake_on wake_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmsel_bn sel4_b sel4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmsel_bp sel4_b sel4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmsel_on_n sel4_on sel4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmsel_on_p sel4_on sel4_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmtrk_bn trk_b trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmtrk_bp trk_b trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* PRE-CHARGE SIGNAL
* pre is high while tracking and whenever wake is low, so that every
* floating plate has a defined voltage in the off state.
xmpre_n1 pre trk_b pre_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmpre_n2 pre_x wake_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmpre_p1 pre trk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpre_p2 pre wake_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpre_bn pre_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmpre_bp pre_b pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* BIAS GATING
xmbias_pass vbn_on wake_on vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbias_off vbn_on wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcbias_on vbn_on vss cparasitic c=20f

* COMMON-MODE REFERENCE
xmref vcm vcm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; load density at 1 uA, vcm 0.70 V at tt
xmref_tail vcm vbn_on vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; unit, 1 uA
xmref_off vcm wake_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcref vdd vcm cap_cmim w=20u l=20u  ; 0.6 pF, holds vcm while the plates pre-charge

* INPUT MUX
xmmux_rep1 vrep1 sel4_on inp_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; vrep near 0.9 V, R_on a few kOhm
xmmux_det1 vdet1 sel4_on inn_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmux_rep4 vrep4 sel4_b inp_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmux_det4 vdet4 sel4_b inn_c vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcwire_inp inp_c vss cparasitic c=20f
xcwire_inn inn_c vss cparasitic c=20f

* COUPLING
xccouple_p inp_c gate_p cap_cmim w=57.5u l=57.5u  ; 5 pF, 4.5 pF at cap_bcs
xccouple_n inn_c gate_n cap_cmim w=57.5u l=57.5u
xrgate_p gate_p vcm vss rhigh w=0.5u l=400u b=3  ; 5.2 MOhm, RC 26 us at tt and 15 us at ff_hot
xrgate_n gate_n vcm vss rhigh w=0.5u l=400u b=3

* PRE-CHARGE SWITCHES
* Matched minimum switches on both plates turn the release charge into a
* common-mode step of about 0.1 mV. Each is a transmission gate, because vcm
* sits near mid-supply, where a lone PMOS is barely on at ss_cold.
xmpre_gate_p gate_p pre_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpre_gate_n gate_n pre_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpre_gate_pn gate_p pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpre_gate_nn gate_n pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* GAIN STAGES
xstage1 gate_p gate_n out1p out1n mid1 mid1 vbn_on vdd vss bb_amp_stage
xmmid1_off mid1 wake_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xstage2 out1p out1n out2p out2n mid2 mid2 vbn_on vdd vss bb_amp_stage
xmmid2_off mid2 wake_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* OFFSET STORAGE
* The amplifier's own output offset is stored here during tracking. voutp and
* voutn float after release and keep the charge for the whole hold.
xcstore_p out2p voutp cap_cmim w=26u l=26u  ; 1 pF against about 20 fF of slicer input
xcstore_n out2n voutn cap_cmim w=26u l=26u
xmpre_out_p voutp pre_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpre_out_n voutn pre_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpre_out_pn voutp pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpre_out_nn voutn pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcwire_outp voutp vss cparasitic c=5f
xcwire_outn voutn vss cparasitic c=5f
.ends bb_amp
