.subckt lna_stage c b vb_lna en vdd vss

* CONTROL BUFFER
xien_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xien_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BASE FEED
xmenable base_feed en_b vb_lna vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3 uA base current at 2 mA
xmoff base_feed en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbase base_feed b vss rppd w=1u l=7.46u b=0 ; R_b 2 kOhm, as in det_core

* AMPLIFIER
xqamp c b vss vss npn13G2 Nx=2 ; 2 mA, same device as det_core
xcsupply vdd vss cap_cmim w=26u l=26u ; 1 pF

.ends lna_stage
