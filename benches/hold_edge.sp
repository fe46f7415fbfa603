bugwake hold_edge: step that the hold edge leaves at the slicer input and at the detecting vdet, with no carrier
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param rx_mode=1 t_hold=25u t_after=1u
.csparam rx_mode=rx_mode
.csparam t_hold=t_hold
.csparam t_after=t_after

* ANALOG LEVEL
* The control nets are driven as wurx_ctrl gives them in rx_mode. The loop tracks from power-up and holds at
* t_hold.
xdut rfin rfout dout iref itest atest det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna
+ vdd vss wurx_analog
xrig vdd vss iref dout atest rfout rst_n bench_rig
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode={rx_mode}
+ t_hold={t_hold}
iitest vdd itest 0
citest itest 0 1p
rsource rfin 0 50

.options method=trap reltol=1e-3 trtol=1
.control
save v(xdut.vbbp) v(xdut.vbbn) v(xdut.vdet1) v(xdut.vdet4)
let t_read = t_hold + t_after
let t_stop = t_read + 100n
tran 1n $&t_stop 0 50n uic
let vin = v(xdut.vbbp) - v(xdut.vbbn)
if rx_mode = 1
  let vdet = v(xdut.vdet1)
else
  let vdet = v(xdut.vdet4)
end

* STEPS OVER THE FIRST MICROSECOND OF HOLD
* A negative hold_step_mv leaves the slicer input lower, so a '1' needs that much more to trip.
meas tran vin_track find vin at=$&t_hold
meas tran vin_hold find vin at=$&t_read
meas tran vdet_track find vdet at=$&t_hold
meas tran vdet_hold find vdet at=$&t_read
let hold_step_mv = (vin_hold - vin_track)*1e3
let vdet_step_mv = (vdet_hold - vdet_track)*1e3
echo "hold_step_mv = $&hold_step_mv"
echo "vdet_step_mv = $&vdet_step_mv"
.endc
.end
