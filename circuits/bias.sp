* weak-inversion beta multiplier over rppd, I_u = 3.4 nA on each unit pmos (w=1u l=4u) gated by pb
.subckt bias vdd vss pb nb ready

* pmos side
* pb is the loop's own diode at six units, because the diode current sets how fast the
* 1.3 pF of unit gates on pb settles. The nb branch needs only one unit.
xpd1 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd3 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd4 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd5 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd6 pb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn nb pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos pair, K = 24 against the 6:1 branch ratio leaves n Vt ln 4 (46 mV at tt) across the resistor.
* Long lv nmos sit near 0.1 V of gate voltage at ff_hot, so the pair is built from stacks of
* eight minimum-length devices, whose pocket implant keeps the diode near 0.24 V there.
* The stacks also hold the drain-induced current gain between the pair under 6%.
* K is not raised further, because gate-drain tunnelling of the K stack feeds pb into nb
* (0.8% of the nb branch at ff_hot at this width).
xnd_0 nb nb nd_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_1 nd_1 nb nd_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_2 nd_2 nb nd_3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_3 nd_3 nb nd_4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_4 nd_4 nb nd_5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_5 nd_5 nb nd_6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_6 nd_6 nb nd_7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd_7 nd_7 nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnk_0 pb nb nk_1 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_1 nk_1 nb nk_2 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_2 nk_2 nb nk_3 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_3 nk_3 nb nk_4 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_4 nk_4 nb nk_5 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_5 nk_5 nb nk_6 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_6 nk_6 nb nk_7 vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u
xnk_7 nk_7 nb rs vss sg13_lv_nmos w=12u l=0.13u ng=24 as=4.08p ad=4.08p ps=40.32u pd=40.32u

xr rs vss vss rppd w=0.5u l=4140u

* start-up comparator
* started is pulled up by one unit from pb and down by a copy of the K stack (a twelfth of it),
* so it rises once the pb diode carries more than half of the current the loop pulls from it.
* At rest the copy adds 1.7 nA into the resistor, which the resistor length allows for.
xsense started pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc_0 started nb nc_1 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_1 nc_1 nb nc_2 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_2 nc_2 nb nc_3 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_3 nc_3 nb nc_4 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_4 nc_4 nb nc_5 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_5 nc_5 nb nc_6 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_6 nc_6 nb nc_7 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xnc_7 nc_7 nb rs vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u

* started rests low while the loop is dead. Its source on nb turns the keeper off once nb rises.
xrest started vss nb vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcr started vss cap_cmim w=2.6u l=2.6u $ 10 fF, holds started low against the injector gate on a fast ramp

* start-up injector
* pulls pb down and lifts nb until started rises. Its source is pb, so started near vdd leaves
* its gate 0.2 to 0.3 V above its source once the loop runs.
xinj nb started pb vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ready buffer
* The first stage is the smallest device on each side, because capacitance on started keeps
* the injector on for longer and slowed pb's settling at ss_cold.
xweak_p ready_n started vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xweak_n ready_n started vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbuffer ready ready_n vdd vss sg13g2_inv_1

xw1 pb vss cparasitic c=10f
xw2 nb vss cparasitic c=5f
xw3 rs vss cparasitic c=20f
xw4 started vss cparasitic c=2f
xw5 ready_n vss cparasitic c=1f
xw6 ready vss cparasitic c=2f
.ends bias
