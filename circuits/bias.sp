* weak-inversion beta multiplier over rppd, I_u = 3.4 nA on each unit pmos (w=1u l=4u) gated by pb
.subckt bias vdd vss pb nb

* nmos pair, K = 4 gives 52 mV across the resistor at tt. Long lv nmos have a very low threshold
* (0.12 V of gate voltage at 7.5 nA/um and l=2u), so 0.5u/8u keeps the diode's drain above 4 Vt.
xn1 nb nb vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2a pb nb rs vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2b pb nb rs vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2c pb nb rs vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2d pb nb rs vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* 5.2 Mohm, sets 10 nA a branch
xr rs vss vss rppd w=0.5u l=10000u

* pmos mirror, three units a branch
xp3a pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3b pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3c pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4a nb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4b nb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4c nb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up: the supply ramp lifts st through the capacitor, st pulls pb low until nb
* has risen and discharges st; afterwards the leg carries only leakage
xcs vdd st cap_cmim w=10u l=10u
xs1 pb st vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 st nb vss vss sg13_lv_nmos w=2u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* an off pmos leaks a few pA into nb, so the loop also leaves zero current without a ramp
xs3 nb vdd vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xw1 pb vss cparasitic c=10f
xw2 nb vss cparasitic c=5f
xw3 rs vss cparasitic c=20f
.ends bias
