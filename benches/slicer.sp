bugwake slicer: trip points at the slicer input, and the least detector current step that trips it through bb_amp
.include benches/pins.sp

.param t_hold=5u t_step={t_hold+1u} bit=1u edge=10n
.param i_det=20u i_rep=2u step=0 step_min=0 step_max=1u bisections=10
.param sweep=0 sweep_peak=0.5u t_ramp=80u
.csparam t_hold=t_hold
.csparam t_step=t_step
.csparam bit=bit
.csparam t_ramp=t_ramp
.csparam step_min=step_min
.csparam step_max=step_max
.csparam bisections=bisections
.csparam sweep_peak=sweep_peak
.csparam supply=vdd

* SUPPLY, BIAS AND CONTROLS
* Low-power mode as wurx_ctrl gives it, from an operating point with the supply up and trk high. The rig's ramp and
* reset edges are put past the end of every run, because their 20 corners only cut the step.
xrig vdd vss iref dout atest rfout rst_n bench_rig start=1 t_ramp=1 t_reset=1
xbias iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen
xnets det1 amp1 det4 amp4 en23 wake sel4 trk tst1 tst4 aten asel en_bias en_lna control_nets rx_mode=1
+ t_hold={t_hold} start=1
xw_vbn vbn vss cparasitic c=60f
xw_vbp vbp vss cparasitic c=60f

* DETECTOR SHUNTS
* R_sh and R_rep as det_core draws them, in 7.5 kOhm units, with its decoupling. The sinks stand for the
* collector current and the replica sink. Stage 4 is off, so its shunts only tie vdet4 and vrep4 to vdd.
xrshunt1 vdd shunt_mid vss rppd w=2u l=57.8u b=0
xrshunt2 shunt_mid vdet1 vss rppd w=2u l=57.8u b=0
xrrep1 vdd rep1 vss rppd w=2u l=57.8u b=0
xrrep2 rep1 rep2 vss rppd w=2u l=57.8u b=0
xrrep3 rep2 rep3 vss rppd w=2u l=57.8u b=0
xrrep4 rep3 rep4 vss rppd w=2u l=57.8u b=0
xrrep5 rep4 rep5 vss rppd w=2u l=57.8u b=0
xrrep6 rep5 rep6 vss rppd w=2u l=57.8u b=0
xrrep7 rep6 rep7 vss rppd w=2u l=57.8u b=0
xrrep8 rep7 rep8 vss rppd w=2u l=57.8u b=0
xrrep9 rep8 rep9 vss rppd w=2u l=57.8u b=0
xrrep10 rep9 rep10 vss rppd w=2u l=57.8u b=0
xrrep11 rep10 rep11 vss rppd w=2u l=57.8u b=0
xrrep12 rep11 rep12 vss rppd w=2u l=57.8u b=0
xrrep13 rep12 rep13 vss rppd w=2u l=57.8u b=0
xrrep14 rep13 rep14 vss rppd w=2u l=57.8u b=0
xrrep15 rep14 rep15 vss rppd w=2u l=57.8u b=0
xrrep16 rep15 rep16 vss rppd w=2u l=57.8u b=0
xrrep17 rep16 rep17 vss rppd w=2u l=57.8u b=0
xrrep18 rep17 rep18 vss rppd w=2u l=57.8u b=0
xrrep19 rep18 rep19 vss rppd w=2u l=57.8u b=0
xrrep20 rep19 vrep1 vss rppd w=2u l=57.8u b=0
xcdecouple vdet1 vss cap_cmim w=26u l=26u
xcrep vrep1 vss cap_cmim w=36u l=36u
xrshunt4 vdd vdet4 vss rppd w=2u l=115.6u b=0
xrrep4_off vdd vrep4 vss rppd w=2u l=1156u b=0
xw_vdet1 vdet1 vss cparasitic c=15f
xw_vrep1 vrep1 vss cparasitic c=15f
xw_vdet4 vdet4 vss cparasitic c=45f
xw_vrep4 vrep4 vss cparasitic c=45f

* DETECTOR CURRENT
* A '1' after idle: one bit of step on top of the collector current, with 10 ns edges. The step is a
* transconductance of a unit pulse, so that the control block can alter it without reloading the circuit.
iidet vdet1 vss {i_det}
vbit bit_shape 0 pwl(0 0 {t_step} 0 {t_step+edge} 1 {t_step+bit} 1 {t_step+bit+edge} 0)
gstep vdet1 vss bit_shape 0 {step}
iirep vrep1 vss {i_rep}

* BASEBAND, SLICER AND TEST PATH
xbb vdet1 vrep1 vdet4 vrep4 sel4 wake trk vbn vbp vbbp vbbn vdd vss bb_amp
xslicer vbbp vbbn wake vbn vbp dout vdd vss slicer
xtest itest tst1 tst4 aten asel sel4 vbbp vbase1 vss vdet1 vdet4 atest vbn vbp vdd vss test_path
iitest vdd itest 0
citest itest 0 1p
xw_vbbp vbbp vss cparasitic c=10f
xw_vbbn vbbn vss cparasitic c=10f

* HELD BASE BIAS
* The open mux switch from vbbp to vbase1 in test_path leaks off the floating slicer input, so vbase1 must sit
* where the follower holds it, one V_BE of the detector at its current. With vbase1 at vss the slicer input fell
* by 1.3 mV/us at ff_hot. Stage 4 is off, and its vbase4 is cleared to vss.
xqbase vbase1 vbase1 vss vss npn13G2 Nx=2
iibase vdd vbase1 {i_det}
cbase vbase1 0 10p

* TRIP SWEEP
* With sweep=1 a slow differential current into bb_amp's second-stage outputs moves the slicer input up to about
* +0.3 V and down to -0.3 V. The slicer then sees bb_amp's own output impedance, storage caps and common mode.
* The sweep runs at about 4 mV/us, where the trips lie within 0.3 mV of a sweep half as fast with 20 ns steps.
* A change in the step sequence alone (the 1 pS shunts below) moved them by up to 0.8 mV, one 200 ns step.
vramp ramp_shape 0 pwl(0 0 {t_step} 0 {t_step+t_ramp} 1 {t_step+3*t_ramp} -1)
gsweep_p vss xbb.out2p ramp_shape 0 {sweep*sweep_peak}
gsweep_n xbb.out2n vss ramp_shape 0 {sweep*sweep_peak}

* rshunt puts 1 pS from every node to ground. Without it a mismatch sample at ss_cold stopped on its timestep
* (trouble with node iref) as the slicer switched at a step of 61.5 nA.
.options method=trap reltol=1e-3 trtol=1 rshunt=1e12
.control
save v(vbbp) v(vbbn) v(dout)
let half = supply/2
let t_sweep_stop = t_step + 3*t_ramp
let t_stop = t_step + bit + 500n
let t_seen = t_step + bit + 300n
let low = step_min
let high = step_max
let count = 0

* TRIP POINTS
alter @gsweep_p[gain] = $&sweep_peak
alter @gsweep_n[gain] = $&sweep_peak
tran 2n $&t_sweep_stop 0 200n
let vin = v(vbbp) - v(vbbn)
meas tran t_up when v(dout)=half rise=1 from=$&t_step
meas tran t_down when v(dout)=half fall=1 from=$&t_up
meas tran vin_up find vin at=$&t_up
meas tran vin_down find vin at=$&t_down
let upper_trip_mv = vin_up*1e3
let lower_trip_mv = vin_down*1e3
let hysteresis_mv = upper_trip_mv - lower_trip_mv
echo "upper_trip_mv = $&upper_trip_mv"
echo "lower_trip_mv = $&lower_trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
destroy all

* LEAST STEP THAT TRIPS
* trip_ua holds the baseband gain, the offsets of bb_amp and the slicer (of one mismatch sample when the
* models carry it) and the step that the pre-charge release leaves. It holds no hold-edge step of the detector,
* because the sinks here are ideal and no bias loop holds them (hold_edge bench). The first run has the lower
* bound and the second the upper, and both must give the expected dout before the bisection starts. The step
* stays bounded at 50 ns, because 100 and 200 ns moved a mismatch sample's trip down by one bisection step at
* ss_cold and ff_hot, where 20 ns agreed with 50 ns.
alter @gsweep_p[gain] = 0
alter @gsweep_n[gain] = 0
while count < bisections + 2
  if count = 0
    let amps = low
  end
  if count = 1
    let amps = high
  end
  if count > 1
    let amps = (low + high)/2
  end
  alter @gstep[gain] = $&amps
  tran 2n $&t_stop 0 50n
  meas tran dout_max max v(dout) from=$&t_step to=$&t_seen
  meas tran dout_before max v(dout) from=$&t_hold to=$&t_step
  if dout_before > half
    echo "error: dout rose after the hold edge before any step"
    quit 1
  end
  if count = 0
    if dout_max > half
      echo "error: a step of step_min tripped the slicer"
      quit 1
    end
  end
  if count = 1
    if dout_max < half
      echo "error: a step of step_max did not trip the slicer"
      quit 1
    end
  end
  if count > 1
    if dout_max > half
      let high = amps
    else
      let low = amps
    end
  end
  destroy all
  let count = count + 1
end
let trip_ua = high*1e6
echo "trip_ua = $&trip_ua"
.endc
.end
