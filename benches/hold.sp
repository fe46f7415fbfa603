bugwake hold: detector current drift over 100 us of hold with 1011 repeated through the test path
.include benches/pins.sp

.param rx_mode=1
.param boosted={floor(rx_mode/2)}
.param t_hold=5u t_span=100u bit=1u pedestal=0.5u step=2u
.csparam rx_mode=rx_mode
.csparam t_hold=t_hold
.csparam t_span=t_span

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 4u
ciref iref 0 1p
xbias iref vdd en_lna vbn vbp vb_lna vdd vss bias_gen

* CONTROLS
* Low-power mode (rx_mode 1) detects in stage 1, boosted mode (rx_mode 2) in stage 4 with stage 1 amplifying.
* test_en is high from power-up, so the injection switch is closed while the loop tracks. The operating point
* is already the locked loop, so a short track settles the pin edges only.
vdet1 det1_src 0 {(1-boosted)*vdd}
vamp1 amp1_src 0 {boosted*vdd}
vdet4 det4_src 0 {boosted*vdd}
vsel4 sel4_src 0 {boosted*vdd}
von on_src 0 {vdd}
voff off_src 0 0
vtrk trk_src 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+100p} 0)
xdet1 det1_src det1 pin_drive
xamp1 amp1_src amp1 pin_drive
xdet4 det4_src det4 pin_drive
xsel4 sel4_src sel4 pin_drive
xlna sel4_src en_lna pin_drive
xwake on_src wake pin_drive
xtrk trk_src trk pin_drive
xamp4 off_src amp4 pin_drive
xtst1 det1_src tst1 pin_drive
xtst4 det4_src tst4 pin_drive
xaten off_src aten pin_drive
xasel off_src asel pin_drive

* DETECTOR STAGES
xstage1 c1 b1 vdet1 vrep1 vint vguard vhold1 vbase1 vb_lna det1 amp1 trk vbn vbp vdd vss det_core
xcoil1 vdet1 c1 coil l=300p
xw_b1 b1 vss cparasitic c=50f
xstage4 c4 b4 vdet4 vrep4 vint vguard vhold4 vbase4 vb_lna det4 amp4 trk vbn vbp vdd vss det_core
xcoil4 vdet4 c4 coil l=300p
xw_b4 b4 vss cparasitic c=50f

* LOOP, BASEBAND AND TEST PATH
xloop vdet1 vrep1 vdet4 vrep4 vhold1 vhold4 vint vguard sel4 wake trk vbn vbp vdd vss bias_loop
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp vbbp vbbn vdd vss bb_amp
xtest itest tst1 tst4 aten asel sel4 vbbp vbase1 vbase4 vdet1 vdet4 atest vbn vbp vdd vss test_path
catest atest 0 10p
xw_vdet1 vdet1 vss cparasitic c=15f
xw_vrep1 vrep1 vss cparasitic c=15f
xw_vdet4 vdet4 vss cparasitic c=45f
xw_vrep4 vrep4 vss cparasitic c=45f
xw_vint vint vss cparasitic c=40f
xw_vguard vguard vss cparasitic c=40f
xw_vbbp vbbp vss cparasitic c=10f
xw_vbbn vbbn vss cparasitic c=10f

* TEST INJECTION
* The pedestal flows from power-up. From the hold edge, 1011 at 1 Mb/s repeats with 1 ns edges, drawn as a
* step that is removed for the second bit of every 4 us word.
iitest_pedestal vdd itest {pedestal}
iitest_word vdd itest pwl(0 0 {t_hold} 0 {t_hold+1n} {step})
iitest_zero itest vdd pulse(0 {step} {t_hold+bit} 1n 1n {bit-1n} {4*bit})
citest itest 0 1p

.options method=trap reltol=1e-3 trtol=1
.control
if rx_mode = 1
  save @q.xstage1.xqdet.qnpn13g2[ic] v(vint) v(vhold1)
else
  save @q.xstage4.xqdet.qnpn13g2[ic] v(vint) v(vhold4)
end
let t_stop = t_hold + t_span
tran 5n $&t_stop 0 20n
if rx_mode = 1
  let ic = @q.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xstage4.xqdet.qnpn13g2[ic]
end

* DRIFT OVER THE HOLD
* Each window is one whole 1011 word, so the pattern weighs the same in both.
let t_first = t_hold + 4u
let t_last = t_stop - 4u
meas tran ic_first avg ic from=$&t_hold to=$&t_first
meas tran ic_last avg ic from=$&t_last to=$&t_stop
meas tran vint_min min v(vint) from=$&t_hold to=$&t_stop
let drift_pct = 100*abs(ic_last - ic_first)/ic_first
let ic_ua = ic_first*1e6
echo "ic_ua = $&ic_ua"
echo "drift_pct = $&drift_pct"
.endc
.end
