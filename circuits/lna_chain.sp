.subckt lna_chain rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd vss

* INPUT MATCH
* A series resonator into the base. The 2 nH coil steps the detecting base (2 kOhm of R_b with 15 fF) up to
* about 1.7 times the source EMF, and the same network still matches the amplifying base to about -17 dB.
xcin rfin in_mid cap_cmim w=9u l=9u ; 0.12 pF, also blocks DC
xlin in_mid b1 coil l=2n

* STAGE 1
xstage1 c1 b1 vdet1 vrep1 vint vguard vhold1 vbase1 vb_lna det1 amp1 trk vbn vbp vdd vss det_core
xload1 c1 vdet1 coil l=440p
xrdamp1 c1 vdet1 vss rppd w=4u l=0.96u b=0 ; 80 Ohm, sets the stage gain near 6 dB and keeps the base input resistance positive
xcc1 c1 stop2 cap_cmim w=11.9u l=11.9u ; 0.21 pF
xrstop2 stop2 b2 vss rppd w=8u l=0.84u b=0 ; 36 Ohm base stopper

* STAGE 2
xstage2 c2 b2 vb_lna en23 vdd vss lna_stage
xload2 c2 vdd coil l=440p
xrdamp2 c2 vdd vss rppd w=4u l=0.96u b=0 ; 80 Ohm
xcc2 c2 stop3 cap_cmim w=11.9u l=11.9u ; 0.21 pF
xrstop3 stop3 b3 vss rppd w=8u l=0.84u b=0 ; 36 Ohm

* STAGE 3
xstage3 c3 b3 vb_lna en23 vdd vss lna_stage
xload3 c3 vdd coil l=440p
xrdamp3 c3 vdd vss rppd w=4u l=0.96u b=0 ; 80 Ohm
xcc3 c3 stop4 cap_cmim w=11.9u l=11.9u ; 0.21 pF
xrstop4 stop4 b4 vss rppd w=8u l=0.84u b=0 ; 36 Ohm

* STAGE 4
xstage4 c4 b4 vdet4 vrep4 vint vguard vhold4 vbase4 vb_lna det4 amp4 trk vbn vbp vdd vss det_core
xload4 c4 vdet4 coil l=570p
xrdamp4 c4 vdet4 vss rppd w=4u l=2u b=0 ; 147 Ohm

* OUTPUT MATCH
xcout c4 rfout cap_cmim w=13.3u l=13.3u ; 0.27 pF
xlshunt_out rfout out_return coil l=890p
xrshunt_out out_return vss vss rppd w=4u l=0.6u b=0 ; 56 Ohm, output lossy below the band

* WIRE LOADS
xw_rfin rfin vss cparasitic c=10f
xw_b1 b1 vss cparasitic c=5f
xw_c1 c1 vss cparasitic c=5f
xw_b2 b2 vss cparasitic c=5f
xw_c2 c2 vss cparasitic c=5f
xw_b3 b3 vss cparasitic c=5f
xw_c3 c3 vss cparasitic c=5f
xw_b4 b4 vss cparasitic c=5f
xw_c4 c4 vss cparasitic c=5f
xw_rfout rfout vss cparasitic c=10f

.ends lna_chain
