.subckt delay_line det pb dly gap vdd vss

* det inverted
xpi det_b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos width for a centred threshold
xni det_b det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two switch gates only

* late copy of det
* late_b falls about 20 ns after det falls, so dly is still held when the register clocks on that edge.
xpl late_b det_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast return when det rises
xnl late_b det_b vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel sets the hold, its drive barely moves over the corners
xcl late_b vss cap_cmim w=6u l=6u $ 55 fF against about 2 uA gives the 20 ns

* reset while det and its late copy are both low
xpr1 reset_top det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum nor2, loads are two small gates
xpr2 reset late_b reset_top vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 reset det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr2 reset late_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* starved ramp, charged while det is high
* local copy of pb
* the mirror gates sit behind an RC filter because switch edges coupled into the nA bias loop stopped ngspice with timestep too small
xrb pb bias_local vss rhigh w=0.5u l=310u $ 1 Mohm, no dc current flows through it
xcb bias_local vdd cap_cmim w=20u l=20u $ 0.6 pF, 0.6 us settling against charge kicks of a few fC
* the switch sits on the source side, so no stored charge is dumped onto the ramp when det rises
xpg tail det_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drops microvolts at 3.4 nA
xpm ramp bias_local tail vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit, I_s = 3.4 nA
xc ramp vss cap_cmim w=2.5u l=2.5u $ about 10 fF, with 5 fF of junctions and gates D is 2.3 us
xnk1 ramp reset ramp_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum length leaks least, the stack keeps it near 80 pA at ff_hot
xnk2 ramp_mid reset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwr ramp vss cparasitic c=1f

* threshold and output
xpt ramp_b ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel limits the crowbar current during the slow ramp
xnt ramp_b ramp vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ with the pmos puts V_M near 0.51 V at tt
xpo dly ramp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the register input and its wire in a few ns
xno dly ramp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd dly vss cparasitic c=2f

* gap timer, charged while det is low
xpgg gap_tail det vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same switch as the ramp
xpgm gap_ramp bias_local gap_tail vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit, stops by itself once gap_ramp reaches vdd
xcg gap_ramp vss cap_cmim w=4u l=4u $ twice the ramp charge, so gap trips near 2 D
xngk1 gap_ramp det gap_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same low-leakage stack, clears gap within ns of det rising
xngk2 gap_mid det vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwg gap_ramp vss cparasitic c=1f
xpgt gap_b gap_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same threshold stage as the ramp
xngt gap_b gap_ramp vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpgo gap gap_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngo gap gap_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwo gap vss cparasitic c=2f
.ends delay_line
