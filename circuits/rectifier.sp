.subckt rectifier rf det_p pb boost vdd vss

* replica
* one pb unit (3.4 nA) through both replicas
xmirror upper pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lifts the pseudo-resistor gates one replica drop above bias
xupper upper upper bias vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/80 of a ladder diode, so the ladder sees 80 times the replica density
xreplica bias bias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbias bias vss cap_cmim w=10u l=10u
xcupper upper vss cap_cmim w=5u l=5u

* fast charge while boost is high
* a copy of the replica at its own current density drives bias to the final level. Each 1u/1u
* source gives three units for a quarter of a unit's gate area on pb, so six give 18 units.
xfast1 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast2 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast3 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast4 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast5 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast6 charge pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stacked, because one lv switch leaks 0.5 nA from vdd at ff_hot with boost low and a stack
* 0.11 nA, while thick oxide cannot pass the charge at ss_cold
xfeed1 charge boost feed vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfeed2 feed boost bias_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcopy1 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy2 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy3 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy4 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy5 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy6 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy7 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy8 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy9 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy10 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy11 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy12 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy13 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy14 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy15 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy16 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy17 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy18 bias_x bias_x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thick oxide, because bias_x collapses once boost is low and an lv join at zero gate voltage
* leaks 0.1 nA out of bias at ff_hot. It is wide, because at ss_cold its gate is only 0.7 V
* above bias and a narrow one left bias 4 mV short of bias_x at the end of settling.
xjoin bias_x boost bias vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate ties held on bias, off with their gate below both terminals
xtie2 bias boost g2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie3 bias boost g3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie4 bias boost g4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie5 bias boost g5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie6 bias boost g6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pump column
* first stage carries the charge of all three, so it is the widest
xcp1 rf n1 cap_cmim w=28u l=28u
xcp3 n1 n3 cap_cmim w=16u l=16u
xcp5 n3 n5 cap_cmim w=16u l=16u

* hold column
xch2 vss n2 cap_cmim w=16u l=16u
xch4 n2 n4 cap_cmim w=10u l=10u
xch6 n4 det_p cap_cmim w=7u l=7u

* diodes
* 12 um evens det_p out between ss_cold and ff_hot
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
* the pump caps limit the output current, not the diodes, so det_p rises with the bleed and
* hardly with the compensation. 1.22 Mohm of rppd keeps det_p near 40 mV at ff_hot, and the
* output time constant near 0.1 us at ss_cold.
xbleed det_p vss vss rppd w=0.5u l=2400u

* wire loads
xw1 n1 vss cparasitic c=3f
xw2 n2 vss cparasitic c=3f
xw3 n3 vss cparasitic c=3f
xw4 n4 vss cparasitic c=3f
xw5 n5 vss cparasitic c=3f
xw6 det_p vss cparasitic c=5f
xw7 bias vss cparasitic c=5f
xw8 bias_x vss cparasitic c=5f
xw9 charge vss cparasitic c=2f
xw10 boost vss cparasitic c=3f
.ends rectifier
