* pmos-input continuous-time detector, det high while det_p is above det_n less the built-in offset
.subckt detector det_p det_n pb det vdd vss

* tail, 9 units of I_u give 15 nA a side (design-review R3). The unit (1u/4u) runs at
* 3.4 nA/um with gm/gds near 3300 at tt, so the tail current hardly moves with the common mode.
xt1 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt5 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt6 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt7 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt8 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt9 tail pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair deep in weak inversion (0.8 to 1.9 nA/um at l=0.5u: gm/ID 31 /V, inversion level 0.05). The det_n side is 2.5 times as wide, so det is
* high at code 0 with n Vt ln 2.5 (25 mV, about 8 steps) of built-in offset. Short and narrow
* devices keep the drains light and the preamp pole near 2 MHz.
xpa1 a det_p tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa2 a det_p tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb1 b det_n tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2 b det_n tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb3 b det_n tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb4 b det_n tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb5 b det_n tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* plain diode loads, preamp gain near one and no hysteresis.
* At 7.5 nA/um and l=2u the lv nmos shows gm/ID 31 /V at a gate voltage of only 0.12 V.
* No cross pair: on the drawn core a and b carry 11 to 17 fF of wiring, and a half-strength
* cross pair halved their recovery rate, so det stayed high through the 1 us gaps.
xla1 a a vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xla2 a a vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb1 b b vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb2 b b vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output stage at half the preamp current, out rises with det_p.
* Long mirror devices, because short ones move the balance point by drain-induced barrier lowering.
* The nmos side limits the gain (gm/gds about 50 at l=2u against 2000 for the pmos at l=4u).
xoa1 out a vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob1 c b vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1 c c vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo1 out c vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* minimum first inverter, out slews on a few nA so its load sets the fall lag
xip outb out vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin outb out vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv det outb vdd vss sg13g2_inv_1

xw1 det_p vss cparasitic c=3f
xw2 det_n vss cparasitic c=3f
xw3 out vss cparasitic c=0.5f
.ends detector
