bugwake bad inputs: iref missing, itest without test_en, rst_n low in every mode
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1 iref_amps=4u t_reset=1.5u itest_amps=0
.param t_hold=25u

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig iref_amps={iref_amps} t_reset={t_reset}
rsource rfin 0 50

* CONTROLS
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={rx_mode} t_hold={t_hold}

* ITEST WITHOUT TEST_EN
* 1 uA pulses of 1 us from 1 us after hold, while test_en stays low.
iitest vdd itest pulse(0 {itest_amps} {t_hold+1u} 1n 1n 1u 2u)
citest itest 0 1p

.options method=trap reltol=1e-3 trtol=1
.control
save v(dout) v(xdut.xanalog.vdet1) i(v.xrig.vsupply)

* IREF MISSING
alterparam iref_amps=0
reset
tran 1n 30u 0 50n uic
meas tran dout_max max v(dout) from=2u to=30u
echo "iref_missing_dout_max_v = $&dout_max"

* ITEST DRIVEN WITH TEST_EN LOW
alterparam iref_amps=4u
alterparam itest_amps=1u
reset
tran 1n 30u 0 50n uic
meas tran vdet_quiet avg v(xdut.xanalog.vdet1) from=25.5u to=26u
meas tran vdet_driven avg v(xdut.xanalog.vdet1) from=26.5u to=27u
let shift_mv = (vdet_driven - vdet_quiet) * 1e3
echo "itest_without_test_en_vdet_shift_mv = $&shift_mv"
meas tran dout_max max v(dout) from=25u to=30u
echo "itest_without_test_en_dout_max_v = $&dout_max"

* RST_N LOW IN EVERY MODE
alterparam itest_amps=0
alterparam t_reset=1
foreach mode 0 1 2 3
  alterparam rx_mode=$mode
  reset
  tran 1n 10u 0 50n uic
  meas tran idd avg i(v.xrig.vsupply) from=8u to=10u
  let idd_ua = -idd * 1e6
  echo "reset_idd_ua_mode$mode = $&idd_ua"
end
.endc
.end
