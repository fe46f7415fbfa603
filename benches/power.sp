bugwake power: supply current in low-power mode and power in boosted mode, each tracked and held
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

* The mode pins move to boosted while hold is still high, so the low-power figure after that change also shows
* that the latches keep the mode until hold falls.
.param t_hold_lp=25u t_change=29u t_track_boost=30u t_hold_boost=55u t_stop=60u
.csparam supply=vdd

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
iitest vdd itest 0
citest itest 0 1p
rsource rfin 0 50

* CONTROLS
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode=1 next_mode=2 t_change={t_change}
+ t_hold={t_hold_lp} t_track={t_track_boost} t_rehold={t_hold_boost}

.options method=trap reltol=1e-3 trtol=1
.control
save i(v.xrig.vsupply)
tran 1n 60u 0 50n uic
let idd = -i(v.xrig.vsupply)
meas tran idd_lp avg idd from=26u to=28u
meas tran idd_lp_change avg idd from=29.2u to=29.9u
meas tran idd_boost avg idd from=57u to=59u
let idd_lp_ua = idd_lp * 1e6
let idd_lp_after_change_ua = idd_lp_change * 1e6
let p_boost_mw = idd_boost * supply * 1e3
echo "idd_lp_ua = $&idd_lp_ua"
echo "idd_lp_after_change_ua = $&idd_lp_after_change_ua"
echo "p_boost_mw = $&p_boost_mw"
.endc
.end
