* 5-bit binary current dac into rhigh on det_n, step I_u R_ref
* every unit is the bias unit (1u/4u, 3.4 nA at tt, gm/ID 31 /V) and its own instance, so the
* binary groups mismatch as separate devices. The nmos switches see det_n under 0.13 V, so they
* need no level shift.
.subckt dac code4 code3 code2 code1 code0 dec_rst_n rst_n pb det_n vdd vss

* bit 0, 1 unit
xu0_0 s0 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0 s0 code0 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1, 2 units
xu1_0 s1 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1_1 s1 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 s1 code1 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 4 units
xu2_0 s2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_1 s2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_2 s2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_3 s2 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 s2 code2 det_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 8 units
xu3_0 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_1 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_2 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_3 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_4 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_5 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_6 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_7 s3 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 s3 code3 det_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 16 units
xu4_0 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_1 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_2 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_3 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_4 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_5 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_6 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_7 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_8 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_9 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_10 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_11 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_12 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_13 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_14 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_15 s4 pb vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 s4 code4 det_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dumps
* From rst_n until dec_rst_n rises (the settling clocks and the search), an off group is steered to
* vss, so that its drain stays near det_n and does not kick pb through the units' gate-drain
* capacitance when its bit comes on. Each dump gate is NOR(code, pull_supply), with one pmos for
* pull_supply.
xdsp dump_supply pull_supply vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp0 dump0 code0 dump_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn0 dump0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdr0 dump0 pull_supply vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd0 s0 dump0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp1 dump1 code1 dump_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1 dump1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdr1 dump1 pull_supply vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1 s1 dump1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp2 dump2 code2 dump_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn2 dump2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdr2 dump2 pull_supply vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2 s2 dump2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp3 dump3 code3 dump_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn3 dump3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdr3 dump3 pull_supply vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd3 s3 dump3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp4 dump4 code4 dump_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn4 dump4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdr4 dump4 pull_supply vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd4 s4 dump4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* release
* When dec_rst_n rises, an off group's drain would climb to vdd on its own units, over one to
* several microseconds, and lift pb. Instead every off drain is pulled to vdd at the edge, and an
* inverter on each drain pulls a capacitor from pb down at the same moment, so the two charges
* cancel before pb can move. The pull-ups then hold the off drains at vdd at idle with no current.
* The capacitor is a short pmos with source and drain on the inverter output, so that its
* overlaps track the units' gate-drain capacitance over the corners. It is 8% over the drain's
* coupling to pb (0.5 fF a unit, plus the drain's extracted wiring to pb less the inverter
* output's), which left det_n closest to its level 3 us after the release. Long capacitors would
* load pb like the reservoir that slowed start-up.
xcp released_n dec_rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn released_n dec_rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup pull_supply released_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xun pull_supply released_n held vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu0 s0 code0 pull_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp0 fall0 s0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn0 fall0 s0 floor vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc0 fall0 pb fall0 vdd sg13_lv_pmos w=1.04u l=0.13u ng=2 as=0.354p ad=0.354p ps=3.44u pd=3.44u
xu1 s1 code1 pull_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp1 fall1 s1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn1 fall1 s1 floor vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc1 fall1 pb fall1 vdd sg13_lv_pmos w=7.88u l=0.13u ng=4 as=2.68p ad=2.68p ps=18.5u pd=18.5u
xu2 s2 code2 pull_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp2 fall2 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn2 fall2 s2 floor vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc2 fall2 pb fall2 vdd sg13_lv_pmos w=4.44u l=0.13u ng=4 as=1.51p ad=1.51p ps=11.6u pd=11.6u
xu3 s3 code3 pull_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp3 fall3 s3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn3 fall3 s3 floor vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc3 fall3 pb fall3 vdd sg13_lv_pmos w=7.32u l=0.13u ng=6 as=2.49p ad=2.49p ps=18.7u pd=18.7u
xu4 s4 code4 pull_supply vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp4 fall4 s4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn4 fall4 s4 floor vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc4 fall4 pb fall4 vdd sg13_lv_pmos w=19.14u l=0.13u ng=11 as=6.51p ad=6.51p ps=45.8u pd=45.8u

* reset
* While rst_n is low the off drains are pulled up and every capacitor plate is held at vdd, so that
* nothing on pb sits on a fixed node while the supply ramps. A fixed plate draws its ramp current
* through the bias diodes and lifts the unit current by about 0.15% on a 1 ms ramp. The drains then
* fall uncancelled when rst_n rises, and pb recovers over the settling clocks before the first trial.
* pull_supply is NAND(rst_n, released_n), and each release inverter is a NAND with rst_n, its nmos
* sharing one foot switch.
xuh pull_supply rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xuk held rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xff floor rst_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfh0 fall0 rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfh1 fall1 rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfh2 fall2 rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfh3 fall3 rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfh4 fall4 rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference resistor, 0.87 Mohm for 3.0 mV a step at typical, rhigh so the step follows rhigh over rppd
xr det_n vss vss rhigh w=0.5u l=270u
xw1 det_n vss cparasitic c=5f
.ends dac
