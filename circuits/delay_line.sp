.subckt delay_line det pb dly gap vdd vss

* det inverted
xpi det_b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni det_b det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwi det_b vss cparasitic c=27f

* late copy of det
* late falls about 20 ns after det, so dly is still held when the register clocks on that edge.
xpl late det_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnl late det_b vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel sets the hold
xcl late vss cap_cmim w=6u l=6u
xwl late vss cparasitic c=26f

* reset while det and late are both low
xpr1 reset_top det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpr2 reset late reset_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 reset det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr2 reset late vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwrs reset vss cparasitic c=22f

* local copy of pb
* The unit gates sit behind 1 Mohm, because switch edges coupled into the nA bias loop stopped
* ngspice with timestep too small. Their own gate capacitance closes the filter.
xrb pb bias_local vss rhigh w=0.5u l=310u
xwb bias_local vss cparasitic c=46f

* reference, six units in rppd
* Six units in 7.4 Mohm put vref near 150 mV, so the ramp crosses it at about 75 mV/us and the
* comparator's lag is a small part of D. With three units at 75 mV the same comparator added
* 0.9 us at ss_cold. The units match the ramp units like one of 31 um2.
xur1 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur2 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur3 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur4 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur5 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur6 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrr vref vss vss rppd w=0.5u l=15000u
xwr vref vss cparasitic c=21f

* ramp, four units charged while det is high and dly low, D = 6/4 R C
* The switches sit on the source side, so no channel charge is dumped onto the ramp when det rises.
* The ramp stops once dly rises and is reset: a ramp far above vref turns the pair's ramp side
* off, and the tail then climbs and kicks vref through the reference side's channel.
xpgd ramp_stop dly vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpg ramp_tail det_b ramp_stop vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xum1 ramp bias_local ramp_tail vdd sg13_lv_pmos w=2.2u l=8.8u as=0.75p ad=0.75p ps=5.08u pd=5.08u $ 19 um2 each, D follows the unit current only through mismatch
xum2 ramp bias_local ramp_tail vdd sg13_lv_pmos w=2.2u l=8.8u as=0.75p ad=0.75p ps=5.08u pd=5.08u
xum3 ramp bias_local ramp_tail vdd sg13_lv_pmos w=2.2u l=8.8u as=0.75p ad=0.75p ps=5.08u pd=5.08u
xum4 ramp bias_local ramp_tail vdd sg13_lv_pmos w=2.2u l=8.8u as=0.75p ad=0.75p ps=5.08u pd=5.08u
xc ramp vss cap_cmim w=7.8u l=7.8u $ 92 fF, about three quarters of the ramp beside the pair's gate and the wiring
xnk1 ramp reset ramp_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked for low leakage at ff_hot
xnk2 ramp_mid reset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* and again once dly has risen, so that the comparator rests while dly is held, and the ramp has a
* state at dc: a ramp left floating after the trip stopped the operating point of every deck
* that starts at full supply
xnd1 ramp dly ramp_held vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnd2 ramp_held dly vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwm ramp vss cparasitic c=12f

* delay comparator, a PMOS pair with a mirror load and a common-source second stage
* The tail stays on, because switching it kicked the ramp through the pair's gate by tens of mV.
* Eight units: at two units the first stage output took 0.6 us longer to slew at ss_cold.
xct1 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct2 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct3 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct4 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct5 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct6 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct7 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct8 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwct compare_tail vss cparasitic c=7f
xca cascode_a ramp compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 um2, offset under 2 mV rms
xcb cascode_b vref compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascodes with their gates on vss hold the pair's drains, so that compare_b's swing stays off vref
xcca compare_a vss cascode_a vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccb compare_b vss cascode_b vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwca cascode_a vss cparasitic c=3f
xwcb cascode_b vss cparasitic c=3f

* mirror load, the first stage output on compare_b
* Long and narrow, so the mirror matches to about 3 mV and its gate sits above four thermal
* voltages at ff_hot. The output node carries only the second stage's small gate: every fF on it
* slows D, because the pair's difference current has to swing it by 0.15 to 0.3 V.
* The diode-loaded first stage before it, with four such copies on its diode, added 1.8 us to D
* once the drawn wiring was on it.
xma compare_a compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmb compare_b compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xwa compare_a vss cparasitic c=6f
xwc compare_b vss cparasitic c=3f

* second stage, one short nmos against two units
* Its offset is divided by the first stage's gain. The load is switched off once dly rises, which
* speeds the edge and leaves no current after the trip. The foot is off while det is low.
xsf trip_foot det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn trip compare_b trip_foot vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 um2 of gate on compare_b
xsw trip_load dly vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr1 trip_top det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr2 trip late trip_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk trip dly vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds trip low while dly is high; long, because at 1 um its leak at ff_hot pulled trip down before the trip
xwt trip vss cparasitic c=13f
xwtf trip_foot vss cparasitic c=6f

* output, low while reset
xpo1 dly_top trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpo2 dly reset dly_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xno1 dly trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno2 dly reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd dly vss cparasitic c=8f

* gap timer, one unit charged while det is low and gap low, against the same reference
xpggs gap_stop gap vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stops the unit once gap rises, so a long silence draws no ramp current
xpgg gap_tail det gap_stop vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xugm gap_ramp bias_local gap_tail vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ plain unit, the gap needs no matching
xcg gap_ramp vss cap_cmim w=4.6u l=4.6u $ gap near 2 D
xngk1 gap_ramp det gap_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngk2 gap_mid det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngh1 gap_ramp gap gap_held vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reset again once gap is high, as for the delay ramp
xngh2 gap_held gap vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwg gap_ramp vss cparasitic c=18f

* gap comparator, built like the delay comparator at a quarter of its current
* At a half-unit tail with diode loads, the gap stretched to 6 us at ss_cold.
xgt1 gap_compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgt2 gap_compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xga gap_cascode_a gap_ramp gap_compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgb gap_cascode_b vref gap_compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgca gap_compare_a vss gap_cascode_a vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgcb gap_compare_b vss gap_cascode_b vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwgca gap_cascode_a vss cparasitic c=3f
xwgcb gap_cascode_b vss cparasitic c=3f
xgma gap_compare_a gap_compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xgmb gap_compare_b gap_compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xwga gap_compare_a vss cparasitic c=7f
xwgb gap_compare_b vss cparasitic c=3f

* its load is off while gap is high, so the timer draws only the tail through a long silence
xgsn gap_trip gap_compare_b vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgsw gap_load gap vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgsp gap_trip bias_local gap_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgsr gap_trip det_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgsk gap_trip gap vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds gap_trip low while gap is high
xwgt gap_trip vss cparasitic c=7f

* gap output, cleared as soon as det rises
xpgo1 gap_top gap_trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpgo2 gap det gap_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngo1 gap gap_trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xngo2 gap det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwo gap vss cparasitic c=8f
.ends delay_line
