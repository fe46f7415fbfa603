.subckt bias_gen iref en_bias en_lna vbn vbp vb_lna vdd vss

* CONTROL BUFFERS
xibias_n bias_b en_bias vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibias_p bias_b en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xion_n bias_on bias_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xion_p bias_on bias_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xilna_n lna_b en_lna vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xilna_p lna_b en_lna vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xilna_on_n lna_on lna_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xilna_on_p lna_on lna_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBN FROM IREF
* The replica sink in det_core draws through a switch whose gate sits at vdd, so its drain rests near
* vdd - 0.55 V and a plain diode reference at 0.33 V would leave it 13% high by DIBL. Three reference units
* therefore sit under a cascode of the same density and only the fourth is a diode, which cuts that error to
* about a quarter. xmref_split carries the diode's share from iref and keeps the cascode saturated.
xmref_cascode iref bias_on ref_drain vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3 uA, 2 uA a micron like the replica switch
xmref_unit1 ref_drain vbn_ref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA unit, drain as the copies'
xmref_unit2 ref_drain vbn_ref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref_unit3 ref_drain vbn_ref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmref_split vbn_ref split_gate iref iref sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; about 0.9 uA, V_SG 0.25 to 0.43 V, own well
xmdiode vbn_ref vbn_ref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fourth unit, V_GS about 0.33 V
xmiref_off iref bias_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes iref while off
xmref_drain_off ref_drain bias_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xmref_split takes its gate from ref_drain through a 1.6 MHz low-pass. A direct connection closes a positive
* loop through the cascode that left 27 deg of margin, and let its gate ride up with iref at power-up.
xrsplit_gate ref_drain split_gate vss rhigh w=0.5u l=75u b=0 ; 200 kOhm
xcsplit_gate split_gate vss cap_cmim w=18u l=18u ; 0.5 pF
xmvbn_off vbn_ref bias_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrvbn vbn_ref vbn vss rppd w=0.5u l=192u b=0 ; 100 kOhm, keeps xcvbn out of the reference loop and pin noise off the copies
xcvbn vbn vss cap_cmim w=26u l=26u ; 1 pF

* VBP
xmvbp_sink1 vbp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA into the PMOS diodes
xmvbp_sink2 vbp vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdiode1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA unit, V_SG about 0.5 V
xmpdiode2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvbp_off vbp bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvbp vbp vdd cap_cmim w=26u l=26u ; 1 pF

* LNA BASE REFERENCE
* qref is fed through twice the stage base feed, so its base current drops the same voltage as a stage's.
* It runs 6% below the stage current density (0.94 mA in Nx=1 against 2 mA in Nx=2) because its V_CE of
* 0.6 V heats it less than a stage at 1.2 V, and the stages would otherwise settle near 2.24 mA.
xqref ref_col ref_base vss vss npn13G2 Nx=1 ; 0.94 mA, V_BE about 0.88 V
xmref_feed ref_feed lna_b vb_lna vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the stage switch
xrref_feed1 ref_feed ref_mid vss rppd w=1u l=7.46u b=0 ; two R_b units, 4 kOhm
xrref_feed2 ref_mid ref_base vss rppd w=1u l=7.46u b=0
xmref_load ref_col ref_col vdd vdd sg13_lv_pmos w=5u l=0.5u m=50 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 0.94 mA, V_SG about 0.6 V
xmref_copy error ref_col vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/50 of the qref current

* PTAT CORE
* The helper target, and so the stage current, is V_T ln(8) / R, about 2 mA x T / 300 K in the stages. g_m and
* the LNA gain then hold over temperature.
xqptat_unit ptat_base ptat_base vss vss npn13G2 Nx=1 ; 2 uA at 27 C
xqptat_wide ptat_mirror ptat_base ptat_emitter vss npn13G2 Nx=8 ; eight times the emitter, 54 mV less V_BE
xrptat ptat_emitter vss vss rppd w=1u l=110u b=0 ; 28.7 kOhm, sets 2 uA at 27 C
xmptat_diode ptat_mirror ptat_mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA, low V_SG for collector headroom at 1.08 V
xmptat_copy ptat_base ptat_mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PTAT START-UP
* xmstart_sense copies the core current onto kick. While the core rests at zero, the vbn sink holds kick low
* and xmstart_kick feeds the npn bases from vdd. Without it the core stays dead after a supply ramp at -20 C.
xmstart_sense kick ptat_mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA
xmstart_pull kick vbn start_src vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.25 uA
xmstart_pull_en start_src lna_on vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstart_kick ptat_base kick vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak, a stronger kick broke the operating point at -20 C
xmstart_off kick lna_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmptat_off ptat_mirror lna_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmptat_base_off ptat_base lna_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA HELPER
* The PTAT current reaches the error node through an NMOS mirror. An npn sink straight off ptat_base raised the
* loop's DC gain by 15 dB and the operating point then failed to converge at scattered temperatures.
xmptat_out vptat ptat_mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA
xmptat_sink_diode vptat vptat vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, for little DIBL against the error node
xmerr_sink error vptat vss vss sg13_lv_nmos w=2u l=4u m=9 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 19 uA at 27 C, the qref target over 50
xccomp comp_mid vss cap_cmim w=51u l=51u ; 4 pF, dominant pole of the helper loop
xrzero error comp_mid vss rppd w=1u l=7.7u b=0 ; 2 kOhm, zero near 20 MHz against the vb_lna pole at ff and -20 C
xmdrive vb_lna error vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 to 80 uA, what the bases leave
xmdrive_load drive_src vbp vdd vdd sg13_lv_pmos w=2u l=2u m=80 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 80 uA, four stage bases and qref at 85 C with hbt wcs
xmdrive_en vb_lna lna_b drive_src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvb_lna vb_lna vss cap_cmim w=26u l=26u ; 1 pF

* OFF STATE
xmerror_off error lna_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvb_lna_off vb_lna lna_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Without iref, vbp rests 0.15 V under vdd and the 80 load units still leak a few nA, which would lift an open
* vb_lna to 0.6 V in LNA mode. xrvb_lna_leak holds it at vss then, and costs 1.5 uA of xmdrive when biased.
xrvb_lna_leak vb_lna vss vss rhigh w=0.5u l=200u b=0 ; 590 kOhm

.ends bias_gen
