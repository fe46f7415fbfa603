* CMOS PIN DRIVER
* The source gives 100 ps edges. 50 ohm of driver and 0.5 pF of pin keep the edge near 100 ps at the pad.
.subckt pin_drive src pin
rdriver src pin 50
cpin pin 0 0.5p
.ends pin_drive

* SUPPLY, REFERENCE CURRENT AND PIN LOADS
* vdd ramps from zero, so every run starts from a real power-up. Decks start such runs with uic, because the
* operating point at zero supply stalls the self-heating of npn13G2 when cold. iref comes from the same supply
* and so counts in its current. dout drives one standard-cell input, atest the 10 pF of a tester, rfout the
* 50 ohm mixer input.
.subckt bench_rig vdd vss iref dout atest rfout rst_n t_ramp=1u t_reset=1.5u iref_amps=4u
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vground vss 0 0
iiref vdd iref {iref_amps}
ciref iref 0 1p
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
xreset reset_src rst_n pin_drive
xload dout_load dout vdd vss sg13g2_inv_1
catest atest 0 10p
rmixer rfout 0 50
.ends bench_rig
