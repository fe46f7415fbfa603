* CMOS PIN DRIVER
* The source gives 100 ps edges. 50 ohm of driver and 0.5 pF of pin keep the edge near 100 ps at the pad.
.subckt pin_drive src pin
rdriver src pin 50
cpin pin 0 0.5p
.ends pin_drive

* SUPPLY, REFERENCE CURRENT AND PIN LOADS
* vdd ramps from zero, so every run starts from a real power-up. Decks start such runs with uic, because the
* operating point at zero supply stalls the self-heating of npn13G2 when cold. The ramp is one straight line drawn
* as 20 segments, because ngspice cuts its step at each corner: one long step while the supply passed 0.3 to 0.5 V
* met a NaN in stage 4's self-heating at tt and ss_cold, -20 C. With start=1 the supply stands at
* vdd from the start, for runs from an operating point. iref comes from the same supply and so counts in its
* current. dout drives one standard-cell input, atest the 10 pF of a tester, rfout the 50 ohm mixer input.
.subckt bench_rig vdd vss iref dout atest rfout rst_n t_ramp=1u t_reset=1.5u iref_amps=4u start=0
.param v0={start*vdd} dv={(1-start)*vdd}
vsupply vdd 0 pwl(0 {v0} {0.05*t_ramp} {v0+0.05*dv} {0.1*t_ramp} {v0+0.1*dv} {0.15*t_ramp} {v0+0.15*dv}
+ {0.2*t_ramp} {v0+0.2*dv} {0.25*t_ramp} {v0+0.25*dv} {0.3*t_ramp} {v0+0.3*dv} {0.35*t_ramp} {v0+0.35*dv}
+ {0.4*t_ramp} {v0+0.4*dv} {0.45*t_ramp} {v0+0.45*dv} {0.5*t_ramp} {v0+0.5*dv} {0.55*t_ramp} {v0+0.55*dv}
+ {0.6*t_ramp} {v0+0.6*dv} {0.65*t_ramp} {v0+0.65*dv} {0.7*t_ramp} {v0+0.7*dv} {0.75*t_ramp} {v0+0.75*dv}
+ {0.8*t_ramp} {v0+0.8*dv} {0.85*t_ramp} {v0+0.85*dv} {0.9*t_ramp} {v0+0.9*dv} {0.95*t_ramp} {v0+0.95*dv}
+ {t_ramp} {vdd})
vground vss 0 0
iiref vdd iref {iref_amps}
ciref iref 0 1p
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
xreset reset_src rst_n pin_drive
xload dout_load dout vdd vss sg13g2_inv_1
catest atest 0 10p
rmixer rfout 0 50
.ends bench_rig

* CONTROL PINS
* mode[1:0] starts at rx_mode and moves to next_mode at t_change. hold rises at t_hold, falls at t_track and rises
* again at t_rehold. With atest=1, atest_sel is high from t_select to t_release. The defaults put every later edge
* past the end of any run, and t_hold=1 keeps hold low.
.subckt control_pins mode1 mode0 test_en atest_sel hold rx_mode=1 next_mode=-1 t_change=1 test=0 atest=0
+ t_hold=25u t_track=2 t_rehold=3 t_select=4 t_release=5
.param first_hi={floor(rx_mode/2)} first_lo={rx_mode-2*floor(rx_mode/2)}
.param next={next_mode < 0 ? rx_mode : next_mode}
.param next_hi={floor(next/2)} next_lo={next-2*floor(next/2)}
vmode1 mode1_src 0 pwl(0 {first_hi*vdd} {t_change} {first_hi*vdd} {t_change+100p} {next_hi*vdd})
vmode0 mode0_src 0 pwl(0 {first_lo*vdd} {t_change} {first_lo*vdd} {t_change+100p} {next_lo*vdd})
vtest test_src 0 {test*vdd}
vatest atest_src 0 pwl(0 0 {t_select} 0 {t_select+100p} {atest*vdd} {t_release} {atest*vdd} {t_release+100p} 0)
vhold hold_src 0 pwl(0 0 {t_hold} 0 {t_hold+100p} {vdd} {t_track} {vdd} {t_track+100p} 0
+ {t_rehold} 0 {t_rehold+100p} {vdd})
xmode1 mode1_src mode1 pin_drive
xmode0 mode0_src mode0 pin_drive
xtest test_src test_en pin_drive
xatest atest_src atest_sel pin_drive
xhold hold_src hold pin_drive
.ends control_pins

* CONTROL NETS AS WURX_CTRL GIVES THEM
* Block benches drive the analog level directly in rx_mode 1 or 2. High levels follow the supply ramp from
* start*vdd. trk falls at t_hold, rises at t_track and falls again at t_rehold, as hold does at the pins. With
* test=1 and atest=1, asel reads the held bias from t_select to t_release, as the unlatched atest_sel pin does.
* Every time must lie after t_ramp, because ngspice only warns of PWL times out of order and runs on with a wrong
* waveform.
.subckt control_nets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ rx_mode=1 test=0 atest=0 t_hold=25u t_track=2 t_rehold=3 t_select=4 t_release=5 start=0 t_ramp=1u
.param hi={floor(rx_mode/2)} lo={rx_mode-2*floor(rx_mode/2)}
.param is_det1={lo*(1-hi)} is_det4={hi*(1-lo)} is_amp4={hi*lo} is_wake={lo+hi-2*lo*hi} is_bias={lo+hi-lo*hi}
.param is_asel={test*atest*(lo+hi-2*lo*hi)}
vdet1 det1_src 0 pwl(0 {start*is_det1*vdd} {t_ramp} {is_det1*vdd})
vamp1 amp1_src 0 pwl(0 {start*hi*vdd} {t_ramp} {hi*vdd})
vdet4 det4_src 0 pwl(0 {start*is_det4*vdd} {t_ramp} {is_det4*vdd})
vamp4 amp4_src 0 pwl(0 {start*is_amp4*vdd} {t_ramp} {is_amp4*vdd})
vwake wake_src 0 pwl(0 {start*is_wake*vdd} {t_ramp} {is_wake*vdd})
vbias bias_src 0 pwl(0 {start*is_bias*vdd} {t_ramp} {is_bias*vdd})
vtrk trk_src 0 pwl(0 {start*is_wake*vdd} {t_ramp} {is_wake*vdd} {t_hold} {is_wake*vdd} {t_hold+100p} 0
+ {t_track} 0 {t_track+100p} {is_wake*vdd} {t_rehold} {is_wake*vdd} {t_rehold+100p} 0)
vtst1 tst1_src 0 pwl(0 {start*test*is_det1*vdd} {t_ramp} {test*is_det1*vdd})
vtst4 tst4_src 0 pwl(0 {start*test*is_det4*vdd} {t_ramp} {test*is_det4*vdd})
vaten aten_src 0 pwl(0 {start*test*is_wake*vdd} {t_ramp} {test*is_wake*vdd})
vasel asel_src 0 pwl(0 0 {t_select} 0 {t_select+100p} {is_asel*vdd} {t_release} {is_asel*vdd} {t_release+100p} 0)
xdet1 det1_src det1 pin_drive
xamp1 amp1_src amp1 pin_drive
xdet4 det4_src det4 pin_drive
xamp4 amp4_src amp4 pin_drive
xen23 amp1_src en23 pin_drive
xwake wake_src wake pin_drive
xsel4 det4_src sel4 pin_drive
xtrk trk_src trk pin_drive
xtst1 tst1_src tst1 pin_drive
xtst4 tst4_src tst4 pin_drive
xaten aten_src aten pin_drive
xasel asel_src asel pin_drive
xen_bias bias_src en_bias pin_drive
xen_lna amp1_src en_lna pin_drive
.ends control_nets

* STAGE BASE FEEDS
* Loads of vb_lna for benches of the bias generator alone: a detecting core and an amplifying stage, each with its
* collector coil and base wire.
.subckt detector_load vb_lna vdd vss
xstage c b vdet vrep vss vss vhold vbase vb_lna vss vdd vss vss vdd vdd vss det_core
xcoil vdet c coil l=300p
xw_b b vss cparasitic c=50f
.ends detector_load
.subckt amplifier_load vb_lna vdd vss
xstage c b vb_lna vdd vdd vss lna_stage
xcoil vdd c coil l=300p
xw_b b vss cparasitic c=50f
.ends amplifier_load
