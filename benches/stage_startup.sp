bugwake stage start-up: LNA stage 2 current in boosted and LNA mode after a supply ramp and after a mode change
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* Stage 4 detects from the hold node in boosted mode, so only stage 2 or 3 shows the LNA bias itself.
.param first_mode=2 next_mode=-1 t_hold=1 t_change=1 t_track=2

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={first_mode} next_mode={next_mode}
+ t_change={t_change} t_hold={t_hold} t_track={t_track}
iitest vdd itest 0
citest itest 0 1p
rsource rfin 0 50

* The trapezoidal rule, and Gear at reltol 1e-3, stall npn13G2's self-heating in the ramp at -20 C.
.options method=gear reltol=1e-4
.control
* SUPPLY RAMP INTO EACH MODE
* hold stays low, so the mode pins reach the decoder at once. Every reset drops the save list, so each run gives
* its own.
save @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
tran 1n 10u 0 50n uic
let ic = @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
meas tran ic2 avg ic from=8u to=10u
let ic2_boost_ma = ic2 * 1e3
echo "ic2_boost_ma = $&ic2_boost_ma"

alterparam first_mode=3
reset
save @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
tran 1n 10u 0 50n uic
let ic = @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
meas tran ic2 avg ic from=8u to=10u
let ic2_lna_ma = ic2 * 1e3
echo "ic2_lna_ma = $&ic2_lna_ma"

* CHANGE FROM LOW-POWER MODE
* Tracked and held in low-power mode, the pins move at 11 us and reach the decoder when hold falls at 12 us. The
* stage current does not wait for the loop, so the track is shorter than the lock time.
alterparam first_mode=1
alterparam next_mode=2
alterparam t_hold=10u
alterparam t_change=11u
alterparam t_track=12u
reset
save @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
tran 1n 17u 0 50n uic
let ic = @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
meas tran ic2 avg ic from=16u to=17u
let ic2_boost_ma = ic2 * 1e3
echo "ic2_boost_ma = $&ic2_boost_ma"

alterparam next_mode=3
reset
save @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
tran 1n 17u 0 50n uic
let ic = @q.xdut.xanalog.xrf.xstage2.xqamp.qnpn13g2[ic]
meas tran ic2 avg ic from=16u to=17u
let ic2_lna_ma = ic2 * 1e3
echo "ic2_lna_ma = $&ic2_lna_ma"
.endc
.end
