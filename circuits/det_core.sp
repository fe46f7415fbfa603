.subckt det_core c b vdet vrep vint vguard vhold vbase vb_lna det amp trk vbn vbp vdd vss

* CONTROL BUFFERS
xidet_n det_b det vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xidet_p det_b det vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xion_n det_on det_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xion_p det_on det_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiamp_n amp_b amp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiamp_p amp_b amp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitrk_n trk_b trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitrk_p trk_b trk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRACK AND HOLD DECODE
* The T-switch follows trk only while the stage detects, so the idle core's hold capacitor stays off the OTA
* and is emptied instead.
* track = det and trk
xntrack_a track det_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntrack_b track trk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xptrack_a ptrack det_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptrack_b track trk_b ptrack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold = det and not trk
xnhold_a hold det_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnhold_b hold trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphold_a phold det_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphold_b hold trk phold vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xihold_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xihold_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DETECTOR AND SUPPLY
xqdet c b vss vss npn13G2 Nx=2 ; same device as lna_stage, 20 uA detecting, 2 mA amplifying
xmswitch vdet amp_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u ; 2 mA, about 40 mV drop
xcdecouple vdet vss cap_cmim w=26u l=26u ; 1 pF, RF ground for the load coil, pole with R_sh near 10 MHz

* R_sh and R_rep are 7.5 kOhm units of one width, 2 for the shunt and 20 for the replica, interleaved in layout
* with a shorted dummy at each end of the row.
xrshunt1 vdd shunt_mid vss rppd w=2u l=57.8u b=0 ; R_sh 15 kOhm, 0.3 V at 20 uA
xrshunt2 shunt_mid vdet vss rppd w=2u l=57.8u b=0
xrrep1 vdd rep1 vss rppd w=2u l=57.8u b=0 ; R_rep 150 kOhm, 0.3 V at 2 uA
xrrep2 rep1 rep2 vss rppd w=2u l=57.8u b=0
xrrep3 rep2 rep3 vss rppd w=2u l=57.8u b=0
xrrep4 rep3 rep4 vss rppd w=2u l=57.8u b=0
xrrep5 rep4 rep5 vss rppd w=2u l=57.8u b=0
xrrep6 rep5 rep6 vss rppd w=2u l=57.8u b=0
xrrep7 rep6 rep7 vss rppd w=2u l=57.8u b=0
xrrep8 rep7 rep8 vss rppd w=2u l=57.8u b=0
xrrep9 rep8 rep9 vss rppd w=2u l=57.8u b=0
xrrep10 rep9 rep10 vss rppd w=2u l=57.8u b=0
xrrep11 rep10 rep11 vss rppd w=2u l=57.8u b=0
xrrep12 rep11 rep12 vss rppd w=2u l=57.8u b=0
xrrep13 rep12 rep13 vss rppd w=2u l=57.8u b=0
xrrep14 rep13 rep14 vss rppd w=2u l=57.8u b=0
xrrep15 rep14 rep15 vss rppd w=2u l=57.8u b=0
xrrep16 rep15 rep16 vss rppd w=2u l=57.8u b=0
xrrep17 rep16 rep17 vss rppd w=2u l=57.8u b=0
xrrep18 rep17 rep18 vss rppd w=2u l=57.8u b=0
xrrep19 rep18 rep19 vss rppd w=2u l=57.8u b=0
xrrep20 rep19 vrep vss rppd w=2u l=57.8u b=0
xrdummy1 vss vss vss rppd w=2u l=57.8u b=0
xrdummy2 vss vss vss rppd w=2u l=57.8u b=0

* REPLICA SINK
xmrep_switch vrep det_on rep_sink vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrep_sink1 rep_sink vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA in two units, drain near 0.65 V
xmrep_sink2 rep_sink vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrep vrep vss cap_cmim w=36u l=36u ; 2 pF

* BASE BIAS MUX
xmsel_det base_feed det_b vbase vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.2p ad=3.8p ps=27u pd=22u ; wide to keep its noise well below R_b
xmsel_amp base_feed amp_b vb_lna vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3 uA base current at 2 mA
xmsel_off_a base_feed det_b base_off vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel_off_b base_off amp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbase base_feed b vss rppd w=1u l=7.46u b=0 ; R_b 2 kOhm

* HOLD T-SWITCH
xmouter vint track hold_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmguard hold_mid hold vguard vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclear hold_mid det_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties chold while the stage is not detecting
xminner vhold hold_b hold_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near zero V_DS in hold
* C_hold is four adjacent units, because the kit's MIM.g allows at most 5625 um2 a device.
xchold1 vhold vss cap_cmim w=58u l=58u ; 20 pF in all
xchold2 vhold vss cap_cmim w=58u l=58u
xchold3 vhold vss cap_cmim w=58u l=58u
xchold4 vhold vss cap_cmim w=58u l=58u

* FOLLOWER
* Gate area stays near 60 um2 because the follower's gate current, not junction leakage, sets the hold droop.
* A longer gate lowers 1/f noise but raises V_SG and the tunnelling current with it.
xmfollower vss vhold vbase vbase sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=83u pd=62u ; 8 uA, V_SG about 0.37 V, bulk on source
xmfollow_src1 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 uA in eight units
xmfollow_src2 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src3 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src4 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src5 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src6 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src7 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_src8 follow_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow_en vbase det_b follow_src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbase_clear vbase det_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbase1 vbase vss cap_cmim w=58u l=58u ; 10 pF in two units
xcbase2 vbase vss cap_cmim w=58u l=58u

.ends det_core
