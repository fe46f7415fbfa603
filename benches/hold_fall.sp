bugwake hold fall: trk after a mode change during hold, wurx_ctrl as the kit's cells
.include benches/pins.sp

.param held=1 next=3 t_reset=0.5n t_hold=2n t_change=3n t_track=4n t_stop=6n
.csparam t_hold=t_hold
.csparam t_change=t_change
.csparam t_track=t_track
.csparam t_stop=t_stop

* DEVICE UNDER TEST
xctrl mode1 mode0 test_en atest_sel hold rst_n det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel
+ en_bias en_lna vdd vss wurx_ctrl

* SUPPLY, RESET AND PINS
* The pins track in the held mode from reset, move to the next mode during hold and reach the latches when hold
* falls. Test mode is on, so that the test outputs switch with the mode.
vsupply vdd 0 {vdd}
vground vss 0 0
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
xreset reset_src rst_n pin_drive
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode={held} next_mode={next} t_change={t_change}
+ t_hold={t_hold} t_track={t_track} test=1 atest=1

* OUTPUT LOADS
* Each output drives analog switch gates and local wiring, about 20 fF.
cdet1 det1 0 20f
camp1 amp1 0 20f
cdet4 det4 0 20f
camp4 amp4 0 20f
cen23 en23 0 20f
cwake wake 0 20f
csel4 sel4 0 20f
ctrk trk 0 20f
ctst1 tst1 0 20f
ctst4 tst4 0 20f
caten aten 0 20f
casel asel 0 20f
cen_bias en_bias 0 20f
cen_lna en_lna 0 20f

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
echo "t_hold $&t_hold" > hold_fall_times.txt
echo "t_change $&t_change" >> hold_fall_times.txt
echo "t_track $&t_track" >> hold_fall_times.txt

* EVERY MODE HELD, EVERY OTHER MODE SET DURING HOLD
* The step is bounded at 20 ps. A bound of 5 ps moved trk's lag by 1 ps at tt for twice the CPU.
foreach held 0 1 2 3
  foreach next 0 1 2 3
    if $held <> $next
      alterparam held=$held
      alterparam next=$next
      reset
      save v(trk) v(det1) v(det4)
      tran 20p $&t_stop
      wrdata hold_fall_{$held}{$next}.txt v(trk) v(det1) v(det4)
    end
  end
end
.endc
.end
