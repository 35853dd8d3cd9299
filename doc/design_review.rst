Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan and the
specification followed. Neither review simulated anything, so the figures in the failing cases are the reviews' hand
estimates, not results. The table keeps every finding in
this project's own words, with the fix that the design carries and the bench or run that covers
it. Where the cover is later work, the finding also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the tank swings about 107 mV. Plain diode-connected lv MOS near zero bias
       pass so little current that the rectifier would need millimetre widths, whose junctions
       load det_p far beyond its time-constant budget.
     - serious
     - Static threshold compensation of every ladder diode from a replica, sized from drive
       per femtofarad.
     - ``rectifier`` bench (x, rise, fall), printed by ``make blocks``. Packet benches at
       every corner in CI.
   * - R2
     - A pedestal current on det_p flows back through the compensated ladder at ff_hot, so
       offsets of one sign end at code 0 with cal_fail.
     - serious
     - det_p rests at 0 V. The preamp carries the built-in offset (det_n side 2.5 times as
       wide, about 8 steps).
     - ``threshold`` bench prints the trip code and the offset before trim, at every corner
       and over 20 mismatch samples at tt.
   * - R3
     - E was budgeted from the tank alone. The rectifier fall and the detector's falling-edge
       lag add to it, det is low for under 0.5 us in a gap and the margin at ff_hot drops to
       0.2 us.
     - serious
     - E is budgeted as a cascade. The preamp runs at 15 nA a side. D is never below
       1 + E + 0.3 us.
     - Every packet bench prints W, D, the margin and det's low time per bit.
   * - R4
     - At 0.2 V and 1 V induced the tank and the clamp release stretch the bursts into the gap.
     - serious
     - The rf clamp (second review, case 3) bounds the tank, and the det_p clamp bounds det_p.
     - ``strong_field`` make target, recorded in the datasheet. Still open, see case 3.
   * - R5
     - A det_p clamp sized for leakage at 0.3 V is far too weak at 1 V induced at ss_cold.
     - serious
     - Leakage is judged at rest (det_p under 60 mV) and strength at ss_cold. A thick-oxide
       diode meets both.
     - ``clamp`` bench, printed by ``make blocks``.
   * - R6
     - The stock flow fills the SAR with decap cells, whose leakage breaks the idle budget.
     - serious
     - FILL_CELLS holds fill cells only. The idle bench simulates the routed netlist.
     - ``idle`` bench with the synthesised netlist. The routed netlist is later work.
   * - R7
     - Three 14 mV packets in one run at every corner take most of the CI time.
     - serious
     - One packet per bench. The tt packet time is recorded.
     - Wall time of each bench printed by ``.ci/run`` and recorded in the README.
   * - R8
     - A carrier during the search ends at a high code with cal_fail low.
     - minor
     - A re-test after the search, one repeated search, then cal_fail.
     - Icarus testbench, cases with a burst in a trial.
   * - R9
     - A 30 nA detector cannot swing its output stages in time.
     - minor
     - Merged into R3 (detector 50 nA).
     - As R3.
   * - R10
     - The tank swing at ff_hot is 18% below typical, not 14%.
     - minor
     - Corrected in the plan.
     - ``rectifier`` bench at ff_hot, printed by ``make blocks``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing clears the register between packets, so the tail of one packet and the head of
       the next can match a third node's ID.
     - serious
     - A second starved stage in the delay line times the idle gap. While det has been low for
       about 2 D, the shift register is held reset. Packets must be spaced by more than the
       gap time.
     - ``decoder`` bench: a matching packet, clear, then two packets 7 us apart whose joined bits
       match. With the revised delay line, at tt, wake rose on the first and stayed low on the
       pair, with a peak of 0.54 mV (a copy of the decoder bench's run deck on gear steps, the
       steps the bench now takes; schematic). The gap timer set 3.5 us after the first packet.
       The model's random stream without clears is later work.
   * - 2
     - Input hysteresis inside one DAC step makes a code in the hysteresis band keep det's
       previous state, so the re-test at result and result + 1 fails on good chips.
     - serious
     - The re-test reads result - 1 (high) and result + 2 (low). The detector has no
       designed hysteresis.
     - Icarus testbench with a one-code hysteresis band. ``threshold`` prints the hysteresis.
       ``calibration`` prints cal_fail, held by a row of the project's own.
   * - 3
     - A clamp behind the rectifier hardly loads the tank, so rf swings near 6 V at 1 V
       induced, and det_p falls from the clamp level too slowly for the gap.
     - serious
     - Antiparallel thick-oxide diodes from rf to vss hold rf near 1 V. The fall after a
       strong burst is still too long.
     - ``strong_field`` run. Open and listed in ``signoff/pending``.
   * - 4
     - An unregistered match can pulse wake on the last shift of another node's packet.
     - serious
     - The match is registered in a flip-flop clocked by a delayed copy of det's falling
       edge.
     - ``wake_0100`` bench (peak of wake over the whole run) and the ``decoder`` bench.

Review of the first build
-------------------------

The first build was reviewed from its netlists, its CI logs and waveforms of its own decks run
again. These findings changed the rectifier, the bias, the delay line and the way the benches
are run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - wake_0110 at ss_cold. The rectifier's replica node and its five gate ties charged from one
       unit current and were still 60 mV short 69 us after the supply ramp began, so det_p
       reached 5 mV in the first burst and det never rose. The rectifier bench started from an
       operating point and hid this.
     - serious
     - The SAR holds boost high through reset and the 24 settling clocks, and boost switches
       extra units into the replica leg and ties each gate to the replica node. Block benches
       that feed the packet path start from the supply ramp.
     - ``rectifier`` bench from a supply ramp at every corner (replica error when boost falls).
       Packet benches at ss_cold.
   * - B2
     - wake_1110 at ff_hot. det_p steadied at 27 mV against a trimmed threshold near 18 mV
       (x = 0.48), and after two 4 us bursts the third gave a 15 ns det pulse.
     - serious
     - x at most 0.4 at every corner.
     - ``rectifier`` bench with the pattern 4, 1, 4, 1, 4 us (x and the det widths). Per-bit
       widths in every packet bench.
   * - B3
     - delay at ff_hot, 1.19 us. The unit current rose 1.94 times from tt, because the start-up
       device on pb leaked a fifth of the diode branch and the NMOS pair's diode sat barely
       above 4 Vt.
     - serious
     - Every device on pb or nb leaks under 1% of its branch at ff_hot, the pair's diode stays
       above 4 Vt with margin, and the ff_hot to tt current ratio is at most 1.35.
     - ``startup`` bench (unit current, diode margin), ``dac`` and ``delay_line`` benches at
       every corner, on the extracted core. The leak and branch figures come from the
       ``bias_leaks`` bench on the schematic bias, which no row holds, so CI does not run it
       (``signoff sim``, 0.77% on nb and 0.09% on pb at ff_hot).
   * - B4
     - delay at the crossings. D = C V_M / I_s moved with the unit current, the inverter
       threshold and the capacitor together.
     - serious
     - The ramp is compared with a reference of unit currents in rppd, so D = k R C.
     - delay row at every corner on the extracted core, core_delay at every corner on the
       extracted core in ``signoff/core.toml``, the ``delay_line`` bench on the schematic at the
       four crossings (1.76 to
       2.62 us) and its 20-sample mismatch run at tt (2.07 to 2.35 us, sigma 0.068 us), both
       recorded in doc/crossings.rst.
   * - B5
     - bias_startup, 20.7 us on a 10 us ramp at tt and 87 us on a 1 ms ramp at ff_hot, because
       the capacitor kick gives almost nothing on a slow ramp.
     - serious
     - A static start-up leg that does not depend on the ramp rate and turns off once the loop
       runs.
     - bias_startup at both ramps and every corner.
   * - B6
     - CI time. 56 minutes on 8 cores, most of it in the packet benches, because ngspice lowers
       trtol to 1 whenever an XSPICE device is present.
     - serious
     - ``set xtrtol=7`` in every run, options chosen by measurement, dead time cut from the
       packet decks, and the extracted core simulated with its exactly parallel fingers merged
       (``make pex``).
     - Per-bench CPU times printed by ``make check`` and the CI time in the README: 118.1
       CPU-minutes and 1,358 s in the clean-clone CI run of commit 4d957a2.
   * - B7
     - threshold at tt and ff_hot. The probe triangle lifted det_p by at most 23 mV, under the
       trimmed threshold.
     - minor
     - A trim search on the transistors with a probe that lifts det_p far past 27 mV above rest.
     - threshold and threshold_mismatch rows.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A comparator against the bias resistor's 52 mV has 0.8 us of delay spread at 3 sigma,
       and a 0.2 V rppd reference would take about 80 us to settle.
     - serious
     - Built as a reference of six units in one 15,000 um rppd serpentine (near 0.15 V at tt,
       settled before calibration ends), compared by a pair of 10 um2 devices with a mirror
       load, cascodes and a common-source second stage. A diode-loaded comparator with a
       75 mV reference lagged the ramp by up to 2.2 us on the drawn core (design failure notes).
     - ``delay_line`` bench at every corner on the extracted core, in both configurations. The
       crossings and the mismatch run, on the schematic, are as B4.
   * - C2
     - The unit current cancels from D only while the ramp source matches the reference units.
       Small units give 10.5% of D at 3 sigma.
     - serious
     - Ramp and reference units of about 20 um2 each, 3-sigma mismatch carried in the D budget.
     - As C1.
   * - C3
     - About 0.3 pC must reach the replica node and the gate ties, which takes 106 us from one
       unit at ss_cold.
     - serious
     - The fast charge of B1, released by the SAR at the end of settling.
     - As B1.
   * - C4
     - The 4 Vt rule alone leaves the unit current doubled, because a leak from pb multiplies
       the current.
     - serious
     - Merged into B3.
     - As B3.
   * - C5
     - With xtrtol alone the packet runs still take 8 to 11 minutes each, about 280 CPU-minutes
       with the threshold samples, the idle run and the extracted core.
     - serious
     - The threshold rows are a trim search with the RTL's decisions, dead simulated time is
       cut, and the extracted core is simulated with its parallel fingers merged.
     - Per-bench CPU times printed by ``make check``; as B6.

Review of the drawn core
------------------------

The drawn core was reviewed from the CI run of commit 4da0be5 and from reruns of its packet
decks over six fixed-seed mismatch samples. Its findings concern the receiver away from its
nominal point and the trust that can be put in the packet benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At 40 mV induced, twice the sensitivity, det stayed high from the first burst to the end
       of the packet at every corner, because det_p falls from a peak that grows with the field
       to a fixed threshold.
     - serious
     - A threshold that follows a slow envelope above the trimmed floor, so that the decision
       does not depend on the amplitude.
     - Not built yet (``input_range`` in ``signoff/pending``).
   * - D2
     - The decode margin at ff_hot is 0.18 us, while the delay line's own mismatch is 0.20 us
       at 3 sigma.
     - serious
     - D re-centred on an amplitude-independent E, with 3 sigma of D, of the trimmed threshold
       and of the detector's lags carried in the margin.
     - Per-bit margin printed by every packet bench, and rows of the project's own
       ``wake_0110_margin`` (at least 0.3 us plus 3 sigma of D, 0.504 us, at every corner) and
       ``wake_0110_gap_low`` (det low at least 0.4 us in every gap) on the decided detector of
       E1. Margins in the CI run of commit 3d7f848 are in the README.
   * - D3
     - The packet benches took each bit from dly at det's falling edges, so an extra det edge
       or a register bit lost between shifts could not be seen.
     - serious
     - Every packet bench counts det's falling edges and reads the eight register bits after
       every shift and at the end.
     - Rows of the project's own ``wake_*_edges`` (exactly 8) and ``wake_*_register`` (no bit
       unlike the packet) at every corner, ``benches/packet_body.sp``.
   * - D4
     - The SAR decides a trial on det sampled 2 us into the 4 us trial, while a switched-off
       DAC group kicks pb and a step settles over more than 10 us at ff_hot.
     - minor
     - The decision in the last microsecond of the trial, on a DAC settled to a quarter step.
       rtl/sar.sv samples det on the falling clock edge 3.5 us into each trial. The DAC is
       unchanged: cascodes under its groups gave 0.56 to 0.80 of a step, but a CI run of
       them together with the bias's ready buffer stopped the calibration at ss_cold, and which
       of the two caused it was not found (design failure notes). The ready buffer is in the
       tree; the cascodes stay on a branch of their own.
     - The SAR's Icarus bench with a detector that reads right only 3.2 us after each code
       change, and a slip test that moves the sample to the rising edge. The threshold bench
       replays the search at the SAR's timing on the extracted core, and the dac bench prints
       the settling at the sample, whose row ``dac_settle`` is not met (2.11 to 2.92 steps
       against a quarter, ``daywur:spec:dac_settle``; ``signoff sim`` on commit 5012407,
       extracted core).
   * - D5
     - At ss with fast passives and 1.08 V the bias took 60 us to settle, while the search
       starts after a fixed 24 clocks.
     - serious
     - The search starts a few synchronised clocks after the bias's ready.
     - The bias brings out a buffered ready, and rtl/sar.sv settles for at least 24 clocks and
       until ready has been high for 20 synchronised clocks, with cal_fail when ready is not
       counted by the 36th clock. The SAR's Icarus bench covers a late, a short and a missing
       ready; the startup bench prints ready's rise, and the calibration bench ends at 55.50
       (tt), 56.50 (ss_cold) and 55.32 us (ff_hot) after the supply crossing (``signoff sim``,
       extracted core). The four crossings of the specification's ranges were not run with it
       (``crossings``).
   * - D6
     - The noise row is judged at code 12 with det_p at rest, not at the trip of the
       calibrated code, where the same method gave 903 uV at tt and 979 uV at ff_hot on the
       schematic core.
     - serious
     - The noise judged at the calibrated trip on the extracted core, with margin under 1 mV.
     - The noise bench finds the calibrated code as the SAR does and takes .noise at the
       detector's decision node out, just below the trip (out at 0.47 V, det low), and refers it
       to the input by the gain to out. The trip itself oscillates (design failure notes).
   * - D7
     - Over six mismatch samples the matching packet woke in four at tt and two at ff_hot.
     - serious
     - The fixes of D1 and D2 budgeted at 3 sigma, and the matching packet run over samples.
     - Rows of the project's own ``wake_0110_mismatch`` (wake, det edges, register and a
       positive margin) over two fixed-seed samples at tt and ss_cold in CI, and ``make
       mismatch`` outside CI (E2).
   * - D8
     - On trapezoidal steps at reltol 1e-4 a register bit fell with its clock low in ff_hot
       sample 1 of wake_0110, and wake stayed low.
     - serious
     - Packet decks on gear steps at reltol 1e-4 and chgtol 1e-16, chosen by measurement on
       that sample against trapezoidal steps damped with xmu 0.4 and at trtol 1.
     - That sample run again on gear (register 10010110, wake 1, design failure notes), and once
       more on the extraction with merged fingers (``signoff sim`` of wake_0110 at ff_hot with two
       samples, commit 4d957a2: register 10010110, 8 det edges, wake 1), and the register rows of
       D3 at every corner.

Review of the trustworthy benches
---------------------------------

The receiver with register-reading packet benches on gear steps was reviewed from the CI run of
commit 87b0122 and from reruns of its wake_0110 deck over fixed-seed samples of another draw, at
the three corners, with the detector's nodes saved in two failing samples and one that woke.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Over mismatch the matching packet woke in 2 of 6 samples at tt and 1 of 6 at ss_cold. The
       diode-loaded preamp gave a gain near one, and the output stage of 7.5 nA left its node
       between 0.50 and 0.73 V at the end of a gap, around the first inverter's switching point.
       Near the trip a decision could take longer than a trial, on a DAC 2 to 3 steps from
       settled.
     - serious
     - A detector that decides: short mirrors at a ratio of 3 with cascoded NMOS outputs and 12
       tail units, and a 0.3 pF filter on det_n against det's coupling (design failure notes).
     - The response bench and its rows ``detector_rise_4_steps``, ``detector_fall_4_steps``
       (0.2 us, not met: ``daywur:spec:detector_*_4_steps``), ``detector_rise_1_step`` and
       ``detector_fall_1_step`` (2 us) at every corner on the extracted core.
   * - E2
     - Packet decks under mismatch stopped with timestep too small during the search, and after
       one stop the control script went on and hung until the bench's time limit.
     - serious
     - The packet decks calibrate at reltol 3e-5, chosen on the sample that stopped, and quit
       at once when a run or resume falls short of its time.
     - The mismatch rows of D7, whose every sample must finish. A forced stop ended the deck
       with exit 1 (design failure notes).
   * - E3
     - The joined-packet case was in the decoder bench, which held no row.
     - moderate
     - The decoder bench runs behind the extracted core from a supply ramp.
     - Rows of the project's own ``decoder_match``, ``decoder_clear`` and ``decoder_joined`` at
       tt.

Review of the revision after the trustworthy benches
----------------------------------------------------

One reviewer read the revised plan, the findings above and the circuits, SAR and packet body, and
worked the revision by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the DAC 2 to 3 steps from settled at the sample, the search's first trial can drop a
       bit that the re-test cannot see.
     - serious
     - The DAC's off groups are held at vss while dec_rst_n is low, and at the release their
       drains snap to vdd with a capacitor on pb that returns their charge.
     - ``dac_settle`` at every corner, not met: 0.64, 0.73 and 0.59 of a step at tt, ss_cold and
       ff_hot (CI run of commit 3d7f848, extracted core), left by the delay line's kick on pb when
       det changes state (``daywur:spec:dac_settle``). ``threshold_code`` holds
       the final code against the static trip.
   * - F2
     - Hysteresis of 1 to 3 mV defeats the re-test at result - 1 and result + 2, and the
       threshold bench printed trip_code as final_code - 4.
     - serious
     - No hysteresis. The threshold bench measures the trip code on slow code steps down and up,
       apart from the search.
     - ``threshold_code`` at every corner. The SAR's Icarus tests print the outcome with half a
       step and with 1.3 steps of hysteresis over 250 trip positions (5 and 52 with cal_fail, 60
       and 105 a code off; pytest on commit 10b3187, RTL). The response bench's trips from below
       and from above agree within 0.06 mV (CI run of commit 3d7f848, extracted core).
   * - F3
     - Speed against noise: the routes to 0.2 us keep a preamp gain near one, so the decision
       stage adds noise that the preamp-output method does not see.
     - serious
     - The noise judged at the detector's decision node, referred to the input.
     - ``noise`` at every corner (D6).
   * - F4
     - The slow-envelope threshold of the input range.
     - serious
     - Later work on the input range.
     - ``input_range`` in ``signoff/pending``.
   * - F5
     - The CI budget with the new rows.
     - serious
     - Each new bench's cost measured, packet samples at two corners, the threshold's code steps
       held 10 us before the release.
     - The CI wall-time report of commit 3d7f848.

