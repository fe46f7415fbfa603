bugwake interstage: driving-point impedance at each interstage node in boosted mode, ports open, shorted and at 50 ohm

.include circuits/lna_chain.sp
.csparam vdd_level = {vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref 0 iref dc 4u
cpin_iref iref 0 1p
xbias iref en_bias en_lna vbn vbp vb_lna vdd 0 bias_gen

* CONTROLS: BOOSTED MODE
* Static levels through 100 Ohm drivers, because only the operating point matters here.
vdrive_on drive_on 0 {vdd}
rdrive_amp1 drive_on amp1 100
rdrive_en23 drive_on en23 100
rdrive_det4 drive_on det4 100
rdrive_trk drive_on trk 100
rdrive_en_bias drive_on en_bias 100
rdrive_en_lna drive_on en_lna 100
rdrive_det1 det1 0 100
rdrive_amp4 amp4 0 100

* HOLD DRIVE
* Stands in for the bias loop. The search below sets vint so that vdet4 sits at vrep4, the loop's lock point.
vhold_drive hold_drive 0 0.3
rhold_drive hold_drive vint 1k
rguard_drive hold_drive vguard 1k

* PORT TERMINATIONS
* The same resistor stands for an open port (1 TOhm), a short (1 mOhm) and the 50 Ohm of the board.
rterm_in rfin 0 50
rterm_out rfout 0 50

xdut rfin rfout vdet1 vrep1 vdet4 vrep4 vint vguard vhold1 vhold4 vbase1 vbase4 vb_lna
+ det1 amp1 det4 amp4 en23 trk vbn vbp vdd 0 lna_chain

* PROBES
* One AC current of 1 A at a time, so the node voltage is the node's driving-point impedance.
iprobe_c1 0 xdut.c1 dc 0 ac 0
iprobe_b2 0 xdut.b2 dc 0 ac 0
iprobe_c2 0 xdut.c2 dc 0 ac 0
iprobe_b3 0 xdut.b3 dc 0 ac 0
iprobe_c3 0 xdut.c3 dc 0 ac 0
iprobe_b4 0 xdut.b4 dc 0 ac 0

.control
set num_threads=1

* LOCK POINT
save v(vdet4) v(vrep4) v(vint)
dc vhold_drive 0.05 0.6 0.005
let offset = v(vdet4) - v(vrep4)
meas dc vint_lock find v(vint) when offset=0
alter vhold_drive dc = $&vint_lock

* SWEEP OF TERMINATIONS AND NODES
* A node can oscillate only where its admittance has no imaginary part and a negative real part, that is where
* Im(Z) changes sign while Re(Z) < 0. re_z_resonance_ohm is the least Re(Z) at such a sign change, over every
* node and termination. re_z_min_ohm, the least Re(Z) anywhere from 1 to 100 GHz, is the stricter figure.
* Running figures live in shell variables, because each ac run opens a new plot that hides earlier vectors.
set re_resonance = 1e30
set re_anywhere = 1e30
set resonances = 0
foreach termination 1e12 1e-3 50
  alter rterm_in r = $termination
  alter rterm_out r = $termination
  foreach node c1 b2 c2 b3 c3 b4
    alter iprobe_$node acmag = 1
    save v(xdut.$node)
    ac lin 991 1e9 100e9
    let z = v(xdut.$node)
    let re_z = real(z)
    let im_z = imag(z)
    let count = length(im_z)
    let found = $resonances
    let best = $re_resonance
    let k = 1
    while k < count
      if im_z[k-1] * im_z[k] le 0
        let found = found + 1
        let re_here = (re_z[k-1] + re_z[k]) / 2
        if re_here < best
          let best = re_here
        end
      end
      let k = k + 1
    end
    set resonances = "$&found"
    set re_resonance = "$&best"
    let least = minimum(re_z)
    let anywhere = $re_anywhere
    if least < anywhere
      let anywhere = least
    end
    set re_anywhere = "$&anywhere"
    echo "node $node, termination $termination ohm: least Re(Z) $&least ohm"
    alter iprobe_$node acmag = 0
  end
end
echo "resonances = $resonances"
echo "re_z_resonance_ohm = $re_resonance"
echo "re_z_min_ohm = $re_anywhere"
.endc

.end
