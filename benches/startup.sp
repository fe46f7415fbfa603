bugwake startup: time from the supply ramp until the detector current settles
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1
.param mode_hi={floor(rx_mode/2)} mode_lo={rx_mode-2*floor(rx_mode/2)}
.csparam rx_mode=rx_mode

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
iitest vdd itest 0
citest itest 0 1p
rsource rfin 0 50

* CONTROLS: TRACKING FROM POWER-UP
vmode1 mode1_src 0 {mode_hi*vdd}
vmode0 mode0_src 0 {mode_lo*vdd}
vtest test_src 0 0
vatest atest_sel_src 0 0
vhold hold_src 0 0
xmode1 mode1_src mode1 pin_drive
xmode0 mode0_src mode0 pin_drive
xtest test_src test_en pin_drive
xatest atest_sel_src atest_sel pin_drive
xhold hold_src hold pin_drive

.options method=gear reltol=1e-4
.control
save @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic] @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
set wr_vecnames
set wr_singlescale
tran 1n 45u 0 50n uic
if rx_mode = 1
  let ic = @q.xdut.xrf.xstage1.xqdet.qnpn13g2[ic]
else
  let ic = @q.xdut.xrf.xstage4.xqdet.qnpn13g2[ic]
end
let ic_final_ua = ic[length(ic) - 1] * 1e6
echo "ic_final_ua = $&ic_final_ua"
wrdata startup_ic.txt ic
.endc
.end
