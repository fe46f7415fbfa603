bugwake biasgen: loop gains and supply-ramp start-up of bias_gen with four stage base feeds on vb_lna
.include benches/pins.sp

* DEVICE UNDER TEST
* The supply and the enables ramp from zero in the transient. The AC analyses take their DC values.
xdut iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vground vss 0 0
iiref vdd iref 4u
ciref iref 0 1p
vbias bias_src 0 dc {vdd} pwl(0 0 1u {vdd})
vlna lna_src 0 dc {vdd} pwl(0 0 1u {vdd})
xbias bias_src en_bias pin_drive
xlna lna_src en_lna pin_drive
xw_vb_lna vb_lna vss cparasitic c=60f

* STAGE BASE FEEDS
* All four stages amplify, as in LNA mode. Collectors reach vdd through their load coils.
xstage1 vb_lna vdd vss detector_load
xstage2 vb_lna vdd vss amplifier_load
xstage3 vb_lna vdd vss amplifier_load
xstage4 vb_lna vdd vss detector_load

* LOOP-GAIN PROBES
* Each loop is broken at a gate inside bias_gen (Tian's two injections): the beta helper at xmdrive, the vbn
* reference at its three cascoded units, and the PTAT core at its mirror copy. The control section loads a copy
* of the run whose broken gates are moved onto the probe nodes. Without that copy the probes hang unconnected
* and change nothing.
vprobe_helper xdut.drive_gate xdut.error dc 0 ac 0
iprobe_helper 0 xdut.drive_gate dc 0 ac 0
vprobe_reference xdut.ref_gate xdut.vbn_ref dc 0 ac 0
iprobe_reference 0 xdut.ref_gate dc 0 ac 0
vprobe_ptat xdut.ptat_gate xdut.ptat_mirror dc 0 ac 0
iprobe_ptat 0 xdut.ptat_gate dc 0 ac 0

.options method=gear reltol=1e-4
.control
shell cp cells.spice cells_probed.spice
shell cp run.sp probed.sp
shell sed -i -e "/^xmdrive /s/ error / drive_gate /" -e "/^xmref_unit[0-9] /s/ vbn_ref / ref_gate /" -e "/^xmptat_copy /s/ ptat_mirror / ptat_gate /" cells_probed.spice
shell sed -i -e "s/^[.]include cells[.]spice/.include cells_probed.spice/" -e "/^[.]control/,/^[.]endc/d" probed.sp
source probed.sp
save v(xdut.drive_gate) i(vprobe_helper) v(xdut.ref_gate) i(vprobe_reference) v(xdut.ptat_gate) i(vprobe_ptat)

* BETA HELPER
alter vprobe_helper acmag = 1
ac dec 40 1k 10g
alter vprobe_helper acmag = 0
alter iprobe_helper acmag = 1
ac dec 40 1k 10g
alter iprobe_helper acmag = 0
let v1 = ac1.v(xdut.drive_gate)
let i1 = ac1.i(vprobe_helper)
let v2 = ac2.v(xdut.drive_gate)
let i2 = ac2.i(vprobe_helper)
let helper_gain = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let gain_db = db(helper_gain)
let phase_deg = 180/pi*cph(helper_gain)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let pm_helper_deg = 180 + phase_unity
let dc_gain_db = gain_db[0]
let f_unity_mhz = f_unity/1e6

* VBN REFERENCE
alter vprobe_reference acmag = 1
ac dec 40 1k 10g
alter vprobe_reference acmag = 0
alter iprobe_reference acmag = 1
ac dec 40 1k 10g
alter iprobe_reference acmag = 0
let v1 = ac3.v(xdut.ref_gate)
let i1 = ac3.i(vprobe_reference)
let v2 = ac4.v(xdut.ref_gate)
let i2 = ac4.i(vprobe_reference)
let reference_gain = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let gain_db = db(reference_gain)
let phase_deg = 180/pi*cph(reference_gain)
meas ac f_unity_reference when gain_db=0 fall=1
meas ac phase_unity_reference find phase_deg at=f_unity_reference
let pm_reference_deg = 180 + phase_unity_reference

* PTAT CORE
* Its loop feeds back positively with a gain below one, so it has no crossover. The largest magnitude over
* frequency is reported instead, and it must stay below one.
alter vprobe_ptat acmag = 1
ac dec 40 1k 10g
alter vprobe_ptat acmag = 0
alter iprobe_ptat acmag = 1
ac dec 40 1k 10g
alter iprobe_ptat acmag = 0
let v1 = ac5.v(xdut.ptat_gate)
let i1 = ac5.i(vprobe_ptat)
let v2 = ac6.v(xdut.ptat_gate)
let i2 = ac6.i(vprobe_ptat)
let ptat_return = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let ptat_loop_gain = maximum(mag(ptat_return))
let ptat_dc_phase_deg = 180/pi*cph(ptat_return)[0]

* LEAST MARGIN
let pm_deg = ac2.pm_helper_deg
if ac4.pm_reference_deg < pm_deg
  let pm_deg = ac4.pm_reference_deg
end
echo "dc_gain_db = $&ac2.dc_gain_db"
echo "f_unity_mhz = $&ac2.f_unity_mhz"
echo "pm_helper_deg = $&ac2.pm_helper_deg"
echo "pm_reference_deg = $&ac4.pm_reference_deg"
echo "pm_deg = $&pm_deg"
echo "ptat_loop_gain = $&ptat_loop_gain"
echo "ptat_dc_phase_deg = $&ptat_dc_phase_deg"

* OPERATING POINT
save @q.xstage2.xstage.xqamp.qnpn13g2[ic]
op
let stage_ma = @q.xstage2.xstage.xqamp.qnpn13g2[ic] * 1e3
echo "stage_ma = $&stage_ma"
set stage_op = $&stage_ma

* SUPPLY RAMP
* uic starts from zero on every node, so the PTAT core must leave its zero state through its own start-up.
tran 2n 12u 0 20n uic
let stage_ramp = @q.xstage2.xstage.xqamp.qnpn13g2[ic]
let stage_ramp_ma = stage_ramp[length(stage_ramp) - 1] * 1e3
let ramp_error_pct = 100 * abs(stage_ramp_ma - $stage_op) / $stage_op
echo "stage_ramp_ma = $&stage_ramp_ma"
echo "ramp_error_pct = $&ramp_error_pct"
.endc
.end
