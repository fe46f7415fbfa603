bugwake wake: a real 24.125 GHz OOK burst in low-power mode reaches dout
.include circuits/lna_chain.sp
.include circuits/wurx_top.sp
.include benches/pins.sp

.param pin_dbm=-30 burst=300n
.param t_hold=25u t_burst={t_hold+1u}
.param carrier=24.125e9 amp_rf={sqrt(8*50*1e-3*10**(pin_dbm/10))}
.csparam t_hold=t_hold
.csparam t_burst=t_burst
.csparam burst=burst
.csparam carrier=carrier

* DEVICE UNDER TEST
xdut rfin rfout dout mode1 mode0 test_en atest_sel hold rst_n iref itest atest vdd vss wurx_top
xrig vdd vss iref dout atest rfout rst_n bench_rig
iitest vdd itest 0
citest itest 0 1p

* CONTROLS: LOW-POWER MODE
xpins mode1 mode0 test_en atest_sel hold control_pins rx_mode=1 t_hold={t_hold}

* CARRIER BURST FROM 50 OHM
venvelope envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1 {t_burst+burst} 1 {t_burst+burst+1n} 0)
brf rf_src 0 v={amp_rf}*v(envelope)*sin(2*pi*carrier*time)
rsource rf_src rfin 50

* No figure of this bench is compared with the model, and its 300 ns burst is the longest run of CI, so the carrier
* runs at ngspice's default trtol, about 8 points a cycle. On a 20 ns burst of this deck at tt that left vdet1 0.8 dB
* further down than trtol 3 (11 points) for 25% less CPU, and the burst reaches dout 40 dB above the slicer's trip.
* At trtol 3 the 300 ns run passed its 45 minutes on a loaded machine. A coarser reltol is no way out: at 4e-3 the
* step jumped over the carrier and vdet1 hardly moved.
.options method=trap reltol=1e-3 trtol=7
.control
save v(dout) v(xdut.xanalog.vdet1) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn)
set wr_vecnames
set wr_singlescale
let t_end = t_burst + burst
let t_stop = t_end + 2.5u
tran 1n $&t_stop 0 50n uic
let in_burst = (time ge t_burst + 1n) * (time le t_end)
let points_per_cycle = mean(in_burst) * length(in_burst) / ((burst - 1n) * carrier)
echo "points_per_cycle = $&points_per_cycle"
wrdata wake_dout.txt v(dout)
wrdata wake_plot.txt v(xdut.xanalog.vdet1) v(xdut.xanalog.vbbp) v(xdut.xanalog.vbbn) v(dout)
echo "t_hold $&t_hold" > wake_times.txt
echo "t_burst $&t_burst" >> wake_times.txt
echo "t_burst_end $&t_end" >> wake_times.txt
.endc
.end
