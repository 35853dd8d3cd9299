* 5-bit binary current dac into rhigh on det_n, step I_u R_ref
* every unit is the bias unit (1u/4u, 3.4 nA at tt, gm/ID 31 /V) and its own instance, so the
* binary groups mismatch as separate devices. The nmos switches see det_n under 0.13 V, so they
* need no level shift.
* Each group drains through a cascode, so that a switched group's units swing by about 0.13 V
* instead of the 1.1 V of its switch node. Without it the units' gate-drain charge kicked pb
* and the step settled over more than 10 us at ff_hot.
.subckt dac code4 code3 code2 code1 code0 pb nb det_n vdd vss

* bit 0, 1 unit
xu0_0 x0 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc0 s0 pc x0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half a um per unit at minimum length
xs0 s0 code0 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1, 2 units
xu1_0 x1 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1_1 x1 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1 s1 pc x1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 s1 code1 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 4 units
xu2_0 x2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_1 x2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_2 x2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_3 x2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2 s2 pc x2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 s2 code2 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 8 units
xu3_0 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_1 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_2 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_3 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_4 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_5 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_6 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_7 x3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3 s3 pc x3 vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 s3 code3 det_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 16 units
xu4_0 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_1 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_2 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_3 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_4 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_5 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_6 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_7 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_8 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_9 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_10 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_11 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_12 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_13 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_14 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_15 x4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4 s4 pc x4 vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xs4 s4 code4 det_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate
* A narrow diode at four times the unit's length carries one unit copied from nb, so pc sits
* about n Vt ln 27 below pb and the units keep 0.13 V of drain at ss_cold (0.04 V with a diode
* of twice the unit's length). The capacitor to vss holds pc against the cascodes' gate-drain
* charge, and holds it low at power-up, so the groups conduct while pc is still rising.
xpc pc pc vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpq_0 pc nb pq_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_1 pq_1 nb pq_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_2 pq_2 nb pq_3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_3 pq_3 nb pq_4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_4 pq_4 nb pq_5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_5 pq_5 nb pq_6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_6 pq_6 nb pq_7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpq_7 pq_7 nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcp pc vss cap_cmim w=18.2u l=18.2u $ 0.5 pF

* reference resistor, 0.87 Mohm for 3.0 mV a step at typical, rhigh so the step follows rhigh over rppd
xr det_n vss vss rhigh w=0.5u l=270u
xw1 det_n vss cparasitic c=5f
xw2 pc vss cparasitic c=10f
.ends dac
