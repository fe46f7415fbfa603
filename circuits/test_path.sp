.subckt test_path itest tst1 tst4 aten asel sel4 vbb vbase1 vbase4 vdet1 vdet4 atest vbn vbp vdd vss

* CONTROL BUFFERS
xitst1_n tst1_b tst1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitst1_p tst1_b tst1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitst4_n tst4_b tst4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitst4_p tst4_b tst4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitst1_on_n tst1_on tst1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitst1_on_p tst1_on tst1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitst4_on_n tst4_on tst4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitst4_on_p tst4_on tst4_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiaten_n aten_b aten vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiaten_p aten_b aten vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiaten_on_n aten_on aten_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiaten_on_p aten_on aten_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiasel_n asel_b asel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiasel_p asel_b asel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiasel_on_n asel_on asel_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiasel_on_p asel_on asel_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisel4_n sel4_b sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisel4_p sel4_b sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisel4_on_n sel4_on sel4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisel4_on_p sel4_on sel4_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INJECTION MIRROR
* Cascoded, because a plain copy at 1 V against its diode at 0.3 V gives 60% more current in weak inversion.
xminj_diode inj_gate inj_gate vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 to 20 uA
xminj_cas_diode itest itest inj_gate vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; itest 0.45 to 0.9 V
xminj_copy inj_mid inj_gate vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xminj_diode
xminj_cas inject itest inj_mid vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xminj_cas_diode

* INJECTION SWITCHES
* PMOS switches, because vdet sits at 0.75 V or more and an NMOS gate at 1.08 V would not pass it. With both
* switches open the copy keeps running into vdd, so closing a switch moves only the charge of one small node.
xmtst1 vdet1 tst1_b inject vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtst4 vdet4 tst4_b inject vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdump_a dump_mid tst1_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdump_b inject tst4_on dump_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BUFFER INPUT MUX
xmsel1_n vbase_sel sel4_b vbase1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel1_p vbase_sel sel4_on vbase1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsel4_n vbase_sel sel4_on vbase4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel4_p vbase_sel sel4_b vbase4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmselb_n buffer_in asel_on vbase_sel vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmselb_p buffer_in asel_b vbase_sel vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmselbb_n buffer_in asel_b vbb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmselbb_p buffer_in asel_on vbb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BUFFER INPUT STAGE
* atest feeds back on the gate of xmin_neg, so the buffer has unity gain. The loads are wide and short so that
* their V_SG stays near 0.4 V. The pair then keeps its drain-source headroom with its input 0.3 V above the
* baseband pre-charge level at ss, 85 C and 1.08 V.
xmtail tail_src vbn vss vss sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA, two units
xmtail_en tail aten_on tail_src vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin_neg mirror atest tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.2p ad=3.8p ps=26.1u pd=22.1u ; 1 uA, weak inversion for 0.5 mV offset
xmin_pos stage1 buffer_in tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.2p ad=3.8p ps=26.1u pd=22.1u ; matches xmin_neg
xmload_a mirror mirror vdd vdd sg13_lv_pmos w=16u l=1u as=5.4p ad=5.4p ps=32.7u pd=32.7u ; 1 uA unit, weak inversion
xmload_b stage1 mirror vdd vdd sg13_lv_pmos w=16u l=1u as=5.4p ad=5.4p ps=32.7u pd=32.7u

* BUFFER OUTPUT STAGE
* xmout carries 20 load units at 20 uA, so stage1 rests at the mirror voltage and the offset is not systematic.
xmout atest stage1 vdd vdd sg13_lv_pmos w=16u l=1u m=20 as=5.4p ad=5.4p ps=32.7u pd=32.7u ; 20 uA into 10 pF
xmout_sink sink_src vbn vss vss sg13_lv_nmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 uA, 20 units
xmout_en atest aten_on sink_src vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrzero stage1 comp_mid vss rppd w=0.5u l=9u b=0 ; 5 kOhm, moves the Miller zero into the left half plane
xccomp comp_mid atest cap_cmim w=40u l=40u ; 2.4 pF

* OFF STATE
xmstage1_off stage1 aten_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmirror_off mirror aten_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmatest_off atest aten_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends test_path
