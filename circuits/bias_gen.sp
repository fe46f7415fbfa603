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
xmdiode1 iref iref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA unit, V_GS about 0.33 V
xmdiode2 iref iref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdiode3 iref iref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdiode4 iref iref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmiref_off iref bias_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes iref while off
xrvbn iref vbn vss rppd w=0.5u l=9u b=0 ; 5 kOhm, with xcvbn keeps pin noise off the mirrors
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

* BETA HELPER
xmerr_sink err_sink vbn vss vss sg13_lv_nmos w=1u l=2u m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 18 uA, the qref target over 50
xmerr_en error lna_on err_sink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccomp error vss cap_cmim w=51u l=51u ; 4 pF, dominant pole of the helper loop
xmdrive vb_lna error vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 20 uA, what the bases leave
xmdrive_load drive_src vbp vdd vdd sg13_lv_pmos w=2u l=2u m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 uA, four stage bases and qref
xmdrive_en vb_lna lna_b drive_src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvb_lna vb_lna vss cap_cmim w=26u l=26u ; 1 pF

* OFF STATE
xmerror_off error lna_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvb_lna_off vb_lna lna_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Without iref, vbp rests 0.15 V under vdd and the 40 load units still leak a few nA, which would lift an open
* vb_lna to 0.6 V in LNA mode. xrvb_lna_leak holds it at vss then, and costs 1.5 uA of xmdrive when biased.
xrvb_lna_leak vb_lna vss vss rhigh w=0.5u l=200u b=0 ; 590 kOhm

.ends bias_gen
