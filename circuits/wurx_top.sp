.subckt wurx_analog rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten
+ asel en_bias en_lna vdd vss

* BIAS
xbias iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen

* RF PATH AND DETECTORS
xrf rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd vss lna_chain

* BIAS LOOP
xloop vdet1 vrep1 vdet4 vrep4 vhold1 vhold4 vint vguard sel4 wake trk vbn vbp vdd vss bias_loop

* BASEBAND AND SLICER
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp vbbp vbbn vdd vss bb_amp
xslicer vbbp vbbn wake vbn vbp dout vdd vss slicer

* TEST PATH
xtest itest tst1 tst4 aten asel sel4 vbbp vbase1 vbase4 vdet1 vdet4 atest vbn vbp vdd vss test_path

* WIRE LOADS
* Stage 4 sits at the far end of the LNA, about 300 um from the baseband, so its nets carry the longer route.
xw_vdet1 vdet1 vss cparasitic c=15f
xw_vrep1 vrep1 vss cparasitic c=15f
xw_vdet4 vdet4 vss cparasitic c=45f
xw_vrep4 vrep4 vss cparasitic c=45f
xw_vint vint vss cparasitic c=40f
xw_vguard vguard vss cparasitic c=40f
xw_vbase1 vbase1 vss cparasitic c=20f
xw_vbase4 vbase4 vss cparasitic c=50f
xw_vbbp vbbp vss cparasitic c=10f
xw_vbbn vbbn vss cparasitic c=10f
xw_vbn vbn vss cparasitic c=60f
xw_vbp vbp vss cparasitic c=60f
xw_vb_lna vb_lna vss cparasitic c=60f
.ends wurx_analog

.subckt wurx_top rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss
xctrl mode1 mode0 test_en atest_sel hold rst_n det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel
+ en_bias en_lna vdd vss wurx_ctrl
xanalog rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias
+ en_lna vdd vss wurx_analog
.ends wurx_top
