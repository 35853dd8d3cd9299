.subckt rectifier rf det_p pb vdd vss

* replica
* one pb unit (3.4 nA) through both replicas
xmirror upper pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lifts the pseudo-resistor gates one replica drop above bias
xupper upper upper bias vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/80 of a ladder diode, so the ladder sees 80 times the replica density
xreplica bias bias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbias bias vss cap_cmim w=10u l=10u
xcupper upper vss cap_cmim w=5u l=5u

* pump column
* first stage carries the charge of all three, so it is the widest
xcp1 rf n1 cap_cmim w=28u l=28u
xcp3 n1 n3 cap_cmim w=16u l=16u
xcp5 n3 n5 cap_cmim w=16u l=16u

* hold column
xch2 vss n2 cap_cmim w=16u l=16u
xch4 n2 n4 cap_cmim w=10u l=10u
xch6 n4 det_p cap_cmim w=10u l=10u

* diodes
* 12 um gives up some det_p at ss_cold for drive at ff_hot, which keeps x within 0.2 to 0.6
xd1 vss bias n1 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd2 n1 g2 n2 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd3 n2 g3 n3 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd4 n3 g4 n4 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd5 n4 g5 n5 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xd6 n5 g6 det_p vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* gate ties to the anodes
* 150 fF is ten times the diode gate, so the anode swing reaches the gate
xcg2 g2 n1 cap_cmim w=10u l=10u
xcg3 g3 n2 cap_cmim w=10u l=10u
xcg4 g4 n3 cap_cmim w=10u l=10u
xcg5 g5 n4 cap_cmim w=10u l=10u
xcg6 g6 n5 cap_cmim w=10u l=10u

* pseudo-resistors
* a tenth of the upper replica current, for a gate time constant of a few microseconds
xpr2 bias upper g2 vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr3 bias upper g3 vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr4 bias upper g4 vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr5 bias upper g5 vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr6 bias upper g6 vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bleed
* 610 kohm of rppd tracks the bias resistor, so det_p follows the replica current
xbleed det_p vss vss rppd w=0.5u l=1200u

* wire loads
xw1 n1 vss cparasitic c=3f
xw2 n2 vss cparasitic c=3f
xw3 n3 vss cparasitic c=3f
xw4 n4 vss cparasitic c=3f
xw5 n5 vss cparasitic c=3f
xw6 det_p vss cparasitic c=5f
xw7 bias vss cparasitic c=5f
.ends rectifier
