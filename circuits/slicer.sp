.subckt slicer vinp vinn wake vbn vbp dout vdd vss
* CONTROL BUFFERS
xmwake_bn wake_b wake vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmwake_bp wake_b wake vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmwake_on_n wake_on wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmwake_on_p wake_on wake_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* BIAS GATING
xmbiasn_pass vbn_on wake_on vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbiasn_off vbn_on wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmbiasp_pass_n vbp_on wake_on vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbiasp_pass_p vbp_on wake_b vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbiasp_off vbp_on wake_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* THRESHOLD SHIFT
* Identical followers, tapped above rshift on the n side and below it on the
* p side, so the comparator sees vinp-vinn less 1 uA times rshift (45 mV).
xmfollow_p vdd vinp shift_p vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; 1 uA, V_GS 0.32 V at tt
xmfollow_n vdd vinn shift_n vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrshift_p shift_p low_p vss rppd w=0.5u l=29.5u b=2  ; 45 kOhm
xrshift_n shift_n low_n vss rppd w=0.5u l=29.5u b=2
xmsink_p low_p vbn_on vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; unit, 1 uA
xmsink_n low_n vbn_on vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SCHMITT COMPARATOR
xmtail tail vbp_on vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; unit, 1 uA
xmin_p side_p low_p tail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmin_n side_n shift_n tail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdiode_p side_p side_p vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdiode_n side_n side_n vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcross_p side_p side_n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u  ; 1.5 times the diode, trips about 15 mV either side
xmcross_n side_n side_p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

* SECOND STAGE
xmconv mirror side_n vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmmirror_in mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmirror_out decide mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdown decide side_p vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* rdefault holds decide low when the bias is missing and every mirror is off.
xrdefault decide vss vss rhigh w=0.5u l=385u b=3  ; 5 MOhm, 0.2 uA against the 1 uA mirror
xmdecide_off decide wake_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcwire_decide decide vss cparasitic c=5f

* OUTPUT BUFFER
xminv_n decide_b decide vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xminv_p decide_b decide vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmout_n1 dout decide_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmout_n2 dout wake_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmout_p1 dout decide_b dout_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmout_p2 dout_x wake_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends slicer
