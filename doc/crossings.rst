Crossings
=========

The crossings are the corners of the specification's ranges that the three sign-off corners do
not cover: slow devices and cold at the high supply, fast devices and hot at the low supply, and
each device corner against the opposite passive corner. ``make crossings`` runs each block's
shortest bench once at each of them through ``benches/crossings.toml``, outside CI. Every figure
below comes from the schematic, from one ``make crossings`` run on the circuits of commit 4228b69,
made on a loaded machine at low priority. In that commit the delay line's ramp capacitor was
3.7 um square with a 9 fF wire load, which gives the same D on the schematic as the present
4.3 um with 2 fF (2.34 against 2.35 us at tt), and the threshold bench still carried the delay
line. The run was stopped before the last runs of the threshold bench had ended.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_hot_slow_passives
   * - corner
     - ss, 1.32 V, 0 C, passives wcs
     - ff, 1.08 V, 70 C, passives bcs
     - ss, 1.08 V, 0 C, passives bcs
     - ff, 1.32 V, 70 C, passives wcs
   * - delay D, us (row 1.6 to 3.0)
     - 2.76
     - 1.85
     - 2.11
     - 2.37
   * - gap timer, us
     - 5.17
     - 2.14
     - 3.76
     - 2.64
   * - rectifier x (at most 0.4)
     - 0.205
     - 0.280
     - 0.326
     - 0.192
   * - DAC step, mV (2 to 4.8)
     - 2.72 to 3.30
     - 2.28 to 2.73
     - 2.09 to 2.30
     - 3.03 to 3.75
   * - bias settling on a 10 us ramp, us (at most 20)
     - 12.5 (earlier circuits)
     - 9.4
     - **60.0, missed**
     - 11.4
   * - leak on nb, % of the branch (under 1)
     - 0.00
     - 0.32
     - -0.43
     - **1.02, missed**
   * - unit current, nA
     - 2.60
     - 4.38
     - 3.12
     - 3.64
   * - threshold above rest, mV (5 to 27)
     - 12.9
     - not finished in 10 minutes
     - not finished in 10 minutes
     - 18.4
   * - clamp leak at 60 mV, pA
     - 0.063
     - 16.6
     - 0.063
     - 16.6
   * - det_p at 1 V induced, mV (under 1000)
     - 869
     - 649
     - 749
     - 672
   * - decoder bench
     - stopped, timestep too small on pb
     - stopped, timestep too small on pb
     - no operating point
     - every bit read

With the present bias, the start-up fails its 20 us at ss_cold_high (ss, 1.32 V, 0 C); the
table's 12.5 us there is a figure of the earlier circuits.

Three results need work, and each stands in the pending list. At ss_cold_fast_passives the
startup bench printed a settling time of 60.0 us, against 20 us. Its cause is not found yet. At ff_hot_slow_passives the K stack's gate tunnelling feeds 1.02% of
the nb branch, just over the 1% rule. The decoder bench stopped at three of the four crossings,
and the threshold bench did not finish at two of them, which is the same convergence weakness met
on the threshold bench at the sign-off corners. The printed hysteresis at ff_hot_slow_passives
(-1.6 mV) is the detector's release by the delay line, noted in the design failure notes.

Delay line with the revised comparator
--------------------------------------

The delay line's comparator was later rebuilt (a mirror-loaded pair with cascodes and a
common-source second stage against six reference units; see the design failure notes). Its bench
was run again at the four crossings on the circuits of commit 9fce669, by ``signoff sim
benches/crossings.toml delay_line --corner C`` for each crossing, on the schematic. The other
benches of the table above were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_hot_slow_passives
   * - delay D, us (row 1.6 to 3.0)
     - 2.62
     - 1.76
     - 1.91
     - 2.41
   * - D after a 1 us gap, us
     - 2.53
     - 1.74
     - 1.87
     - 2.37
   * - gap timer, us
     - 5.14
     - 3.03
     - 3.78
     - 3.83

Mismatch of the delay line
--------------------------

The delay_line bench over 20 mismatch samples at tt, on the schematic of commit 9fce669, from a
private configuration under build/ that runs the bench with samples = 20 (``signoff sim`` of that
configuration, outside CI): D 2.07 to 2.35 us with a standard deviation of 0.068 us, D after a 1 us
gap 2.02 to 2.30 us, and the gap timer 3.78 to 4.47 us. The earlier, diode-loaded comparator gave
2.14 to 2.62 us with a standard deviation of 0.12 us.

The matching packet at two more crossings
-----------------------------------------

Two crossings inside the specification's ranges were added to ``benches/crossings.toml``: ff at
1.32 V and 0 C with fast passives (ff_cold_high), and ss at 1.08 V and 70 C with slow passives
(ss_hot_low). The matching packet was run there on the extracted core with the decided detector,
as ``signoff sim signoff/daywur.toml wake_0110 --corner ff_hot --at temp=0`` and ``--corner
ss_cold --at temp=70`` on commit 1b46f9a. Nothing else was run at these crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold_high
     - ss_hot_low
   * - wake
     - 1
     - 1
   * - det falling edges
     - 8
     - 8
   * - register bits unlike the packet
     - 0
     - 0
   * - decode margin, us
     - 0.578
     - 1.376
   * - shortest det low time in a gap, us
     - 0.547
     - 0.739
