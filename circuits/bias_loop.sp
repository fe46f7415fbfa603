.subckt bias_loop vdet1 vrep1 vdet4 vrep4 vhold1 vhold4 vint vguard sel4 wake trk vbn vbp vdd vss

* CONTROL BUFFERS
* trk is not used. The OTA and the guard run through track and hold, so neither starts up at a hold edge.
xiwake_n wake_b wake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiwake_p wake_b wake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiwake_on_n wake_on wake_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiwake_on_p wake_on wake_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisel4_n sel4_b sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisel4_p sel4_b sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisel4_on_n sel4_on sel4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisel4_on_p sel4_on sel4_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT MUX
* PMOS switches, because vdet and vrep sit at 0.75 V or more. They touch gates only, so they carry no current.
xmmux_det1 sense_det sel4_on vdet1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmux_det4 sense_det sel4_b vdet4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmux_rep1 sense_rep sel4_on vrep1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmux_rep4 sense_rep sel4_b vrep4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA INPUT PAIR
xmtail1 tail_src vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA in two units, slews the hold node
xmtail2 tail_src vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail_en tail wake_on tail_src vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin_det fold_det sense_det src_det vss sg13_lv_nmos w=8u l=1u ng=2 as=1.6p ad=1.6p ps=12u pd=9.6u ; 1 uA, weak inversion
xmin_rep fold_rep sense_rep src_rep vss sg13_lv_nmos w=8u l=1u ng=2 as=1.6p ad=1.6p ps=12u pd=9.6u ; matches xmin_det
xrdeg_det src_det tail vss rhigh w=0.5u l=70u b=0 ; 210 kOhm, g_m 4 uS from 30 uS
xrdeg_rep src_rep tail vss rhigh w=0.5u l=70u b=0

* OTA FOLD
* Folded, because the inputs sit only 0.3 V under vdd and a PMOS diode load would leave the pair no V_DS.
xmfold_det1 fold_det vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA in two units
xmfold_det2 fold_det vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfold_rep1 fold_rep vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfold_rep2 fold_rep vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcas_det mirror fold_cas fold_det vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA
xmcas_rep vint fold_cas fold_rep vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcas_bias fold_cas fold_cas vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; V_SG about 0.75 V
xmcas_sink cas_src vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmcas_en fold_cas wake_on cas_src vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA OUTPUT
* vdet above vrep leaves more of the xmfold_rep current for vint than xmsink takes, so vint rises.
xmmirror mirror mirror vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA, long for output resistance
xmsink vint mirror vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion down to 0.1 V

* HOLD GUARD
* Two PMOS pairs read vhold1 and vhold4 by their gates, and sel4 picks the pair by its tail.
xmguard_tail guard_tail vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xmguard_en guard_src wake_b guard_tail vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmguard_en1 pair1_src sel4_on guard_src vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmguard_en4 pair4_src sel4_b guard_src vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmguard_hold1 guard_stage1 vhold1 pair1_src vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 uA
xmguard_fb1 guard_mirror vguard pair1_src vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmguard_hold4 guard_stage1 vhold4 pair4_src vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmguard_fb4 guard_mirror vguard pair4_src vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmguard_mirror guard_mirror guard_mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA
xmguard_load guard_stage1 guard_mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmguard_out vguard guard_stage1 vss vss sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA, two load units
xmguard_out_src guard_out_src vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xmguard_out_en vguard wake_b guard_out_src vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrguard_zero guard_stage1 guard_comp vss rppd w=0.5u l=100u b=0 ; 52 kOhm, over 1/g_m of xmguard_out for a left-half-plane zero
xcguard vguard guard_comp cap_cmim w=18u l=18u ; 0.5 pF

* OFF STATE
xmfold_cas_off fold_cas wake_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmirror_off mirror wake_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvint_off vint wake_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstage1_off guard_stage1 wake_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvguard_off vguard wake_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias_loop
