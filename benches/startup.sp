bugwake startup: time from the supply ramp until the detector current settles
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1
.csparam rx_mode=rx_mode

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
iitest vdd itest 0
citest itest 0 1p
rsource rfin 0 50

* CONTROLS: TRACKING FROM POWER-UP
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={rx_mode} t_hold=1

* The trapezoidal rule at reltol 1e-3 stalls npn13G2's self-heating in the boosted ramp at ss_cold, so this run
* keeps Gear at reltol 1e-4.
.options method=gear reltol=1e-4
.control
save @q.xdut.xanalog.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xanalog.xrf.xstage4.xqdet.qnpn13g2[ic]
set wr_vecnames
set wr_singlescale
tran 1n 45u 0 50n uic
if rx_mode = 1
  let ic = @q.xdut.xanalog.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xanalog.xrf.xstage4.xqdet.qnpn13g2[ic]
end
let ic_final_ua = ic[length(ic) - 1] * 1e6
echo "ic_final_ua = $&ic_final_ua"
wrdata startup_ic.txt ic
.endc
.end
