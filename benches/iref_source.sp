bugwake iref_source: bias_gen's iref fed by a PMOS mirror from vdd through the headroom that the pin leaves
.include benches/pins.sp

* DEVICE UNDER TEST
xdut iref en_bias en_lna vbn vbp vb_lna vdd vss bias_gen
vsupply vdd 0 {vdd}
vground vss 0 0
vbias bias_src 0 {vdd}
vlna lna_src 0 {vdd}
xbias bias_src en_bias pin_drive
xlna lna_src en_lna pin_drive
xw_vb_lna vb_lna vss cparasitic c=60f

* STAGE BASE FEEDS
xstage1 vb_lna vdd vss detector_load
xstage2 vb_lna vdd vss amplifier_load
xstage3 vb_lna vdd vss amplifier_load
xstage4 vb_lna vdd vss detector_load

* IREF MIRROR
* The pair is wide and long so that 4 uA puts it near weak inversion, where V_DSsat is about 4 V_T and stays
* below the headroom that the pin leaves across the output. The output runs a little low, because its V_SD is
* below the diode's V_SG.
ireference mirror_gate vss 4u
xmmirror_diode mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=200u l=4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmmirror_out mirror_out mirror_gate vdd vdd sg13_lv_pmos w=200u l=4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
vsense mirror_out iref 0

.options method=gear reltol=1e-4
.control
save i(vsense) v(iref) v(vdd) v(mirror_gate)
op
let iref_error_pct = 100 * (i(vsense) - 4u) / 4u
let iref_headroom_mv = 1000 * (v(vdd) - v(iref))
let mirror_vsg_mv = 1000 * (v(vdd) - v(mirror_gate))
echo "iref_error_pct = $&iref_error_pct"
echo "iref_headroom_mv = $&iref_headroom_mv"
echo "mirror_vsg_mv = $&mirror_vsg_mv"
.endc
.end
