.subckt delay_line det pb dly gap vdd vss

* det inverted
xpi det_b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni det_b det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* late copy of det
* late falls about 20 ns after det, so dly is still held when the register clocks on that edge.
xpl late det_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnl late det_b vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel sets the hold
xcl late vss cap_cmim w=6u l=6u

* reset while det and late are both low
xpr1 reset_top det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpr2 reset late reset_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 reset det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr2 reset late vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* local copy of pb
* The unit gates sit behind 1 Mohm, because switch edges coupled into the nA bias loop stopped
* ngspice with timestep too small. Their own gate capacitance closes the filter.
xrb pb bias_local vss rhigh w=0.5u l=310u
xwb bias_local vss cparasitic c=5f

* reference, three units in rppd
* Three units in 7.4 Mohm put vref near 75 mV. Two units in 14.6 Mohm settled about four times
* slower through the line capacitance and left vref at 71 mV instead of 80 mV 55 us after the
* supply ramp at ss_cold. The three units match the ramp unit like one of 31 um2.
xur1 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur2 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xur3 vref bias_local vdd vdd sg13_lv_pmos w=1.6u l=6.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrr vref vss vss rppd w=0.5u l=15000u
xwr vref vss cparasitic c=10f

* ramp, charged while det is high
* the switch sits on the source side, so no channel charge is dumped onto the ramp when det rises
xpg ramp_tail det_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xum ramp bias_local ramp_tail vdd sg13_lv_pmos w=2.2u l=8.8u as=0.75p ad=0.75p ps=5.08u pd=5.08u $ 19 um2, D follows the unit current only through its mismatch
xc ramp vss cap_cmim w=4.3u l=4.3u
xnk1 ramp reset ramp_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked for low leakage at ff_hot
xnk2 ramp_mid reset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwm ramp vss cparasitic c=2f

* delay comparator
* The tail stays on, because switching it kicked the ramp through the pair's gate by tens of mV.
* The tail and the second-stage load are whole units and the nmos loads are 0.2/8, because a
* 0.5/1 tail with 0.5/1 load copies and 0.15/6 nmos loads spread D by 0.41 us rms over mismatch
* samples at tt.
xct1 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct2 compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xca compare_a ramp compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb compare_b vref compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* diode loads
* They are long and narrow to lift their gate voltage at ff_hot. At 0.28/2.8 the diode sat at
* 45 mV there, under two thermal voltages, and carried less than its copies at full drain
* voltage, so the second stage tripped early and D fell to 1.53 us.
xma compare_a compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmb compare_b compare_b vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xwa compare_a vss cparasitic c=1f
xwc compare_b vss cparasitic c=1f

* second stage, four copies of the diode against two copies of the tail
* The load is switched off once dly rises, which speeds the edge and leaves no current after the trip.
* The foot is off while det is low, because the copies still pass 2.9 nA with the ramp at rest.
xsf trip_foot det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 trip compare_b trip_foot vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsn2 trip compare_b trip_foot vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsn3 trip compare_b trip_foot vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsn4 trip compare_b trip_foot vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsw trip_load dly vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp3 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp4 trip bias_local trip_load vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr1 trip_top det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr2 trip late trip_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwt trip vss cparasitic c=1f

* output, low while reset
xpo1 dly_top trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpo2 dly reset dly_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xno1 dly trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno2 dly reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd dly vss cparasitic c=2f

* gap timer, charged while det is low
xpgg gap_tail det vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xugm gap_ramp bias_local gap_tail vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ plain unit, the gap needs no matching
xcg gap_ramp vss cap_cmim w=6u l=6u
xngk1 gap_ramp det gap_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngk2 gap_mid det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwg gap_ramp vss cparasitic c=2f

* gap comparator, built like the delay comparator at a quarter of its current
* Its tail, load and diodes are sized for matching, because at 0.5/4 and 0.15/6 the gap time
* spread by 0.64 us rms over mismatch samples at tt.
xgt gap_compare_tail bias_local vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a unit
xga gap_compare_a gap_ramp gap_compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgb gap_compare_b vref gap_compare_tail vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgma gap_compare_a gap_compare_a vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xgmb gap_compare_b gap_compare_b vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xwga gap_compare_a vss cparasitic c=1f
xwgb gap_compare_b vss cparasitic c=1f

* its load is off while gap is high, so the timer draws only the tail through a long silence
xgsn1 gap_trip gap_compare_b vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xgsn2 gap_trip gap_compare_b vss vss sg13_lv_nmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xgsw gap_load gap vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgsp gap_trip bias_local gap_load vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgsr gap_trip det_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwgt gap_trip vss cparasitic c=1f

* gap output, cleared as soon as det rises
xpgo1 gap_top gap_trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpgo2 gap det gap_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngo1 gap gap_trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xngo2 gap det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwo gap vss cparasitic c=2f
.ends delay_line
