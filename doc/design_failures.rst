Design failure notes
====================

Each note gives what failed, the cause and the fix, or says that the failure is still open. Every
figure here comes from the schematic in ngspice unless the note names the extracted core, and
none comes from the model. A note names
its run: a `signoff sim` of a project bench, a probe deck run the same way from a private
configuration under build/, or the CI run of commit e175d45.

Detector slower on its falling edge
-----------------------------------

The first detector had 4 um by 1 um input devices, 2 um long loads and a cross pair at half the
load strength. Driven through 100 kohm from 0 to 40 mV against det_n at 39 mV, det rose 540 ns
and fell 860 ns after det_p crossed the threshold (probe deck of the detector alone at tt). The gate and drain capacitance on the preamp
nodes and on the output node slewed on 7 to 15 nA. The input devices were cut to 2 um by 0.5 um,
the loads to 0.5 um wide, and the first inverter to minimum size. The lags became 225 ns and
490 ns (tt, hand-run step bench). The falling edge stays slower because the overdrive at rest is
the trimmed threshold alone, while a burst overdrives the detector by the whole det_p swing.

Detector output resting mid-rail
--------------------------------

With 1 um long mirror devices in the output stage, the output node rested at 0.3 to 0.4 V instead
of near 0 V, because drain-induced barrier lowering lifted the mirror's output current above its
reference. The first inverter then drew up to 350 nA (the same probe deck at tt). The mirror was lengthened to 4 um and the
preamp was given a half-strength cross pair, after which the node rests at 27 mV and the detector
draws 41 nA at rest.

Unit current doubles at ff_hot
------------------------------

Long lv NMOS devices have a very low threshold: a 2 um by 4 um device passes 10 nA at a gate
voltage of 46 mV at ff_hot (probe deck of diode-connected devices at the three corners). The bias's diode-connected device then ran with less than four thermal
voltages across it, and the unit current rose from 3.4 nA at tt to 6.6 nA at ff_hot (probe deck of the bias with
one unit mirror), where a
current proportional to T/R would rise 1.27 times. Narrower, longer devices (0.5 um by 8 um)
lifted the gate voltage but left the unit current at 6.5 nA. This is still open. It moves the DAC
step to 3.5 to 4.0 mV at ff_hot and cuts the delay line's delay to 1.19 us there (dac and
delay_line benches in the CI run).

Rectifier output too low, weakest at ff_hot
-------------------------------------------

With 200 fF pump capacitors det_p settled near 14 mV at 20 mV induced (rectifier bench at tt,
with a 50 fF stand-in for the detector), because the pump
capacitance and not the diodes limits the output. The capacitors were enlarged and graded, the
first stage largest. ff_hot then gave half the det_p of ss_cold, which was evened out by widening
the diodes from 4 um to 12 um with the replica at 1/80 of a ladder diode.

Thin-oxide clamps
-----------------

In the clamp bench, a stack of two lv diodes at det_p leaked 4 nA at 60 mV at ff_hot yet passed only 0.4 uA at 0.7 V
at ss_cold, and an lv stack on rf drew about 1.5 uA at 120 mV at ff_hot, which lowers the tank's
Q at 20 mV. Both clamps are single thick-oxide diodes, which meet the leakage and strength
figures of the plan.

Delay line compensated in temperature
-------------------------------------

A 150 um long triode PMOS was tried as both the gate switch and a degeneration of the starving
mirror. In the delay_line bench its DC tracking was good, but its channel charge swamped the 15 fF ramp,
D grew to 4 us
and dly pulsed when det fell. The delay line went back to a minimum switch on the source side.

Bias disturbed by switch edges
------------------------------

Switch edges in the delay line kicked the nA bias loop and stopped ngspice at ss_cold. The first
delay line's unit gates sat behind a local filter of 1 Mohm of rhigh and 0.6 pF of cap_cmim to vdd.
That capacitor was about half of pb's load and slowed the bias's settling, so the revised delay
line keeps the 1 Mohm and uses its own unit gates as the filter capacitance.

Comparisons read as redirections
--------------------------------

In an ngspice control block, ``>`` and ``<`` inside ``let`` and ``if`` redirect output to a file,
so a comparison silently became zero and one bench wrote a file named after its operand. Every
bench uses ``gt`` and ``lt``.

Gate-level SAR stops ngspice
----------------------------

The SAR's gate netlist on the kit's cell subcircuits stops ngspice with "timestep too small" just
after a clock edge, at 1 to 34 us into the run, on the clock net or an inner node. The netlist has
one driver on every net and no combinational loop, and a small chain of the same flip-flops runs
cleanly. Gear of order one and two, trapezoidal integration, the sparse and KLU solvers, itl4 up to
200, rshunt, gmin, looser reltol and abstol, slower clock edges and a buffered clock were tried,
and none ran the calibration to its end. The cause is not found yet. The calibration and idle
benches therefore run the SAR's RTL through d_cosim behind kit buffers. The idle bench also
carries the gate netlist, held in reset with the clock low, so that its leakage is counted.

Flip-flop slave changes while its clock is low
----------------------------------------------

In the decoder bench at tt, at reltol 1e-4 and a 4 ns step limit, bit0 of the shift register changed
while det was high and its clock low, when dly rose, so packet 10010100 was read as 10110100.
The same deck at reltol 1e-5 read every bit right, with step limits of 4 ns, 20 ns and 100 ns,
and so did reltol 1e-4 with a 2 ns limit. The latch is simply integrated too coarsely, because the
default chgtol of 10 fC exceeds the charge on a cell's storage node.

Later runs at tt measured the choices on the decoder bench and on the wake_0110 deck, each run
alone on one thread (the deck copied from `signoff sim signoff/daywur.toml wake_0110 --corner tt`
with its options changed, and the decoder bench through private configurations).

.. list-table::
   :header-rows: 1

   * - Options
     - decoder bench
     - wake_0110 transient
     - Accepted steps
   * - gear, reltol 1e-5
     - every bit read (199 s, loaded machine)
     - 619 s
     - 46,456
   * - gear, reltol 1e-4, chgtol 1e-16
     - every bit read (253 s, loaded machine)
     - 529 s
     - 39,612
   * - trap, reltol 1e-5
     - every bit read (143 s)
     - 487 s
     - 33,885
   * - trap, reltol 1e-4, chgtol 1e-16
     - every bit read (150 s)
     - 389 s
     - 28,652

Every wake_0110 run received 10010110 and woke, with every det width within 5 ns of the first
row's. The packet and decoder benches now run with trapezoidal steps at reltol 1e-4 and chgtol
1e-16. The other benches keep gear at reltol 1e-5, and trapezoidal steps were not tried on them.

No packet decoded at ss_cold
----------------------------

In the CI run of commit e175d45, every packet bench at ss_cold calibrated (trip code 8, cal_fail
low) but det never rose during the packet, so nothing was decoded. The rectifier bench had started
from an operating point and hid the cause. From the supply ramp, the replica node and the five
gate ties charged from one unit current and were still 60 mV short near 69 us, so det_p reached
only 5 mV in the first burst. The rectifier now charges them from about 18 units while the SAR's
boost output is high (reset and the 24 settling clocks), and the rectifier bench starts from the
supply ramp. At the end of settling the replica node is within 1.3 mV of its final level at
every corner (rectifier bench at tt, ss_cold and ff_hot).

Fast charge of the rectifier's compensation
-------------------------------------------

The fast charge drives a copy of the replica at its own current density and joins it to the
replica node through a thick-oxide switch. A 0.3 um by 0.45 um switch had only about 0.7 V of
gate drive above the replica node at ss_cold, so the replica node trailed the copy by 3.5 to 4 mV
at the end of settling and was still rising 0.85 mV/us (rectifier bench, and a copy of it that
saved the node waveforms). The switch is now 2 um wide, which leaks 5.5 pA at zero gate voltage
at ff_hot against 0.11 nA for an lv device of 0.3 um (operating point probe). With 19 copies the
copy leg sat 1.6 mV below the final level at ss_cold, and 18 copies put it 0.1 mV above.

Two bench faults were met on the way. A current that is not saved before an operating point
does not exist after it, so a ``let`` of it silently kept the previous value and the bench printed
the idle current as the pb leak. ``vector(n)`` fills 0 to n-1, not zeros.

Rectifier fall from the envelope
--------------------------------

The rectifier bench measures the fall from the envelope's midpoint to det_p's trip level. It
includes the tank's own decay and reads 0.29 to 0.36 us at the three corners. The decision-timing
budget holds the rectifier's own time constant, R_bleed (C_out + C_pump/3), to at most 0.15 us at
ss_cold, so the bench also prints that time constant (fall_tau_us). It is 0.10 us at ss_cold,
0.20 us at tt and 0.29 us at ff_hot. ff_hot is the slowest corner, not ss_cold as the budget
assumed, probably because the compensated diodes keep conducting in the tail there. No run has
checked that cause. E stays at most 0.39 us and every det low time in a 1 us gap at least 0.59 us
in the packet runs.

Ladder reverse current under mismatch
-------------------------------------

The threshold bench first lifted det_p with a current ramp of 120 nA. In 3 of its 20 mismatch
samples at tt det_p rose less than 27 mV, and in one sample 300 nA gave only 38 mV while others
reached 340 mV. The mismatch of the replica sets how far the ladder's diodes conduct backwards
from det_p. A faster current ramp also added the detector's lag to the trip level (hysteresis
4.0 mV instead of 1.7 mV at tt). The bench now drives det_p from its rest level through 10 kohm
with a voltage ramp of 0.5 mV/us to 36 mV above rest and back.

Packet misread at ff_hot
------------------------

At ff_hot the packet 1001 1110 was received as 1001 1010 in the CI run, while 1001 0110 and
1001 0111 were received right. wake stayed low, so the row holds, but the decode is wrong. The
delay line's delay is 1.19 us at ff_hot, well inside a 4 us burst, so the cause is not the delay.
It is open and goes with the corner work.

Threshold probe ramp too low
----------------------------

The threshold bench lifts det_p after calibration with a slow triangle through 2 Mohm. The
triangle's height was halved to slow the ramp, after which det_p rose only about 13 mV above
rest, so in the CI run of commit e175d45 no trip was found at tt, at ff_hot or in 13 of the 20
mismatch samples. With the earlier height the bench gave 15.1 mV at tt and 10.4 to 16.5 mV in 19
samples. The bench is left as the CI ran it, so that the pending rows match, and its ramp is to be
raised back with the corner work.

Idle bench past its time limit
------------------------------

At reltol 1e-5 the idle bench, which carries the SAR's gate netlist beside the receiver, did not
finish in 20 minutes in the CI run of commit e175d45. It runs at reltol 1e-4 now, which is safe
there because the decoder is held in reset and the SAR runs through d_cosim, and its limit is
60 minutes.

Bias start-up over its limit at tt
----------------------------------

In the CI run the reference current settled 20.7 us after the supply crossed 1.08 V on a 10 us
ramp at tt, against 20 us, and 87 us after it on a 1 ms ramp at ff_hot. An earlier startup run at
reltol 1e-4 gave 8.75 us at tt. The start-up leg relies on a capacitor kick and a leaking pmos,
and the cause of the slow settling is not found yet. It is open and listed.

Supply crossing missed at ss_cold
---------------------------------

At ss_cold the supply ramps to exactly 1.08 V, so the startup bench's crossing measure at 1.08 V
found nothing and those runs gave no value in the CI run. The bench now takes the crossing at
1.0799 V. No run of the fixed bench was made.

Trim search by operating points
-------------------------------

The trim search was first written as one operating point per code the search visits, and then as
a DC sweep of det_p at the final code. Both stopped ngspice at tt with "timestep too small", in
the source stepping of the operating point at a code change and in the sweep where det switched.
The threshold bench now runs a 4 us transient at every code instead (a staircase of the 32 codes),
reads det at the end of each step and hands the levels to the SAR's RTL in Icarus, and then ramps
a current into det_p in a second transient at the final code.

DAC still settling after 4 us
-----------------------------

In the threshold bench's staircase at tt, det_n read about 0.6 mV above its settled value at code
14, because R_ref and the DAC's output capacitance are still settling at the end of a 4 us step.
The SAR holds every trial for 4 us too, so the bench sees what the search sees. The trip point
taken from the second run, where det_p is ramped slowly at a fixed code, has no such error.

Start-up of the stacked-pair bias
---------------------------------

The bias with the NMOS pair as stacks of short devices was built in steps, each run through the
startup bench at tt, ss_cold and ff_hot.

- With no start-up leg at all, the loop sat at zero current from the supply ramp.
- A start-up comparator referenced to the bias resistor turned itself off before the loop had
  taken over, and the loop fell back to zero at ss_cold.
- A long injector device coupled the comparator's ready node up through its gate capacitance,
  and the start-up stayed off at ss_cold. A short injector (0.15 um by 1 um) fixed it.
- With the K stack at 48 fingers, gate-drain tunnelling fed more than 1% of the nb branch from
  pb at ff_hot. At 24 fingers it feeds 0.8%.
- On the 10 us ramp ngspice stopped with "timestep too small" near 0.95 V, where det first rises.
  A 20 ns step limit in the startup bench (at most 100 ns, and 2 ns per us of ramp) ran every
  corner. The cause in the decoder's cells is not found.

Delay line against a reference of unit currents
-----------------------------------------------

The revised delay line was sized in steps on its bench from the supply ramp (``signoff sim
signoff/daywur.toml delay_line`` at tt, ss_cold and ff_hot).

- Two units into 14.6 Mohm had not settled at 55 us: the reference was 87.4 mV at tt and still
  rising 1.06 mV in 5 us, and 71.4 mV at ss_cold against its final 80 mV. Three units into
  7.4 Mohm settle four times faster, because the line's settling goes with R squared, and drift
  under 0.2 mV from 45 to 55 us. The reference is then near 75 mV instead of 0.1 V.
- A comparator tail of one unit with 0.28 um by 2.8 um loads gave D of 2.80 us at tt and 3.76 us
  at ss_cold, because the second stage slewed too slowly. The tail is two units.
- At ff_hot the 0.28 um by 2.8 um diode loads sat at 45 mV and the second stage tripped early
  (D of 1.53 us). Long narrow loads (0.2 um by 8 um) fixed it.
- The second stage drew 2.86 nA at rest at tt, because the reference sits only a few Vt above the
  discharged ramp. A foot switch that is off while det is low removed it.
- A gap threshold of one unit against an nmos on the gap ramp gave 0.98 us at ff_hot and 6.20 us
  at ss_cold. The gap timer went back to a comparator against the reference.
- With half-unit tail and load copies, D spread 0.41 us rms over 14 mismatch samples. Whole
  units of 1 um by 4 um and 0.2 um by 8 um loads brought it to 0.12 us over 20 samples.
- The bench at code 13 held det high at ff_hot, because the built-in offset of the detector
  exceeds 13 steps of the smaller step there. The bench runs at code 18.
- The first version stopped ngspice with "timestep too small" at ss_cold when the comparator
  tripped, and one mismatch sample of a later version stopped the same way. The cause was not
  isolated, and neither stop came back with the final circuit.

Detector released by the delay line's trip
------------------------------------------

On the threshold bench's slow ramp (0.5 mV/us at the trip), det fell again about 3.6 us after it
first rose in several of the 20 mismatch samples at tt, while det_p was still rising, so their
printed hysteresis is negative (down to -1.8 mV). A likely cause is the delay line's ramp
reaching the supply after dly has risen and disturbing pb through the unit gates by more than the
detector's 1 mV of hysteresis, but no run has confirmed it. A burst overdrives the detector by tens of millivolts, so the packet benches
are not affected, but the coupling is open. The trip level, taken at det's first rise, is not
affected. The threshold bench now leaves the delay line out (it loads pb only with gates), and
its hysteresis is then positive in every sample, 0.55 to 1.41 mV over the 20 samples at each of
tt, ss_cold and ff_hot, which points at the delay line as the source.

Convergence on the threshold bench's ramp
-----------------------------------------

det's release on the slow ramp stopped ngspice with "timestep too small" in some samples, at
first at ss_cold with gear and then at tt with trapezoidal steps, on the nodes rf or coil. The
coil's 17 ohm alone on rf made a stiff node, and the coil is now in the bench. 100 newton
iterations a step (itl4) with gear gave the same trip within 1 uV and ran more samples, but in
the CI run of commit 4228b69 the sweep still stopped at det's trip at tt and ss_cold, on the node
coil. The bench now simulates the core's blocks without the delay line, whose logic sees det cross
mid-rail slowly there, and every nominal run and all 20 samples at tt, ss_cold and ff_hot ran.

Wiring of the drawn core
------------------------

The first drawings of the core (layout/core.py) met these faults, each found with
``signoff run signoff/core.toml`` or ``signoff extract``.

- With every metal4 spine at the core's left edge, ramp carried 122 fF and most nets 30 to 120 fF.
  Each spine now sits beside its net's first pin.
- The bias did not start at ss_cold, because the 68 fF ready net was coupled to vdd, pb and the
  DAC, and the supply ramp lifted it and turned the injector off. The start-up devices sit beside
  their stack now, and ready is 17 fF, mostly to vss.
- D moved from 1.86 us to 4.3 us on one netlist, because bias_local ran beside det_b (12 fF) and
  every det edge kicked the ramp's current. Nets of nA keep an empty track to their neighbours.
- rppd segments off the 5 nm grid, via pads under the minimum metal area and pads of one net
  0.1 um apart failed DRC. The PCell's l is one segment's length, so the script takes the
  segment length from the kit model's length formula.
- Two instances named xcb in one delay-line version, and a net written twice into one track slot,
  failed LVS.
- With the revised delay line, the kit's deck found metal2 notches narrower than the minimum
  width in two places (``signoff run signoff/core.toml --only drc``): a tap's via pad beside
  a vss drop of the gap comparator's mirror, and two drops of one net in the comparator's
  channel. Moving the gap timer's reset devices after its mirror and starting the delay
  comparator's mirror at 94 um put the pads apart, and the deck passed.

The core is DRC clean and LVS matched, but its wiring still loads the delay line's and the
detector's nA nodes far above the schematic's estimates (the delay line's trip node 37 fF,
compare_b 24 fF, the detector's inputs 19 and 25 fF), so core_delay is missed on the extracted
core. This is open.

Noise bench without an operating point at ff_hot
------------------------------------------------

With the revised delay line, the noise bench's operating point fails at ff_hot: gmin stepping,
source stepping and the transient operating point all stop. The same bench with the delay line
taken out solves and gives 715.8 uV. Cutting out the gap timer, the second stage or the
comparator alone, replacing either resistor with an ideal one, more iterations, a larger gmin,
rshunt and node sets on dly, gap and det did not help (copies of the bench's run deck). At code 12
det is high at rest at ff_hot, because the built-in offset exceeds twelve of the smaller steps
there, so the delay line sits in its burst state.

The bench now runs on the extracted core with the transient operating point that the note
"Operating point of the extracted core" describes, without the decoder, and solves at every corner (``signoff sim`` of the noise bench at
ss_cold, ff_hot and tt, and the CI run that the README names).

Ramp capacitance of the drawn core
----------------------------------

The drawn ramp net carries about 9 fF of wiring against the schematic's 2 fF estimate, and
removing only that wiring from an extracted netlist brought D at tt from about 3.6 us to 2.57 us.
The ramp capacitor was cut from 4.3 um to 3.7 um square and the ramp's estimated wire load raised
to 9 fF. That left D on the schematic at 2.34 us and brought the extracted core to 3.30 us at tt
and 2.66 us at ff_hot (``signoff run signoff/core.toml``). In the CI run of that change the
delay_line bench on the schematic then stopped at ff_hot with "timestep too small" on det_p during
the supply ramp, so the change was taken back. The excess on the extracted core came from the
comparator, and the next note gives its fix.

Delay-line comparator slowed by the drawn wiring
------------------------------------------------

The diode-loaded comparator put D at 3.3 us at tt once the schematic carried the drawn core's
wire loads (trip 13 fF, compare_b 18 fF, ramp 9 fF), against 3.64 us extracted. Its probes
(hand runs of the delay_line bench's deck at tt with the trial delay line in place of the
schematic one) showed why: the ramp crossed vref 1.55 us after det rose, and dly rose 1.8 us
later. compare_b carried the diode and four 1.6 um2 copies, so the pair's current had to charge
tens of fF before the copies moved, and the trip node then slewed 0.6 V on a few nA. The lag
grew as 1/I, so the corners spread far more than R C does. The ramp itself was mostly the
pair's gate and the wiring: the 28 fF capacitor was under half of it, so D followed the devices.

The comparator became a PMOS pair with a mirror load and a common-source second stage (an nmos of
0.3 um2 on compare_b), with eight units in its tail. The reference went from three to six units,
so the ramp crosses vref near 75 mV/us, and four ramp units charge a capacitor of 92 fF, about
three quarters of the ramp. On the same hand runs the lag came down from 0.87 to 0.47 us at
ss_cold, and D to 1.76 / 2.18 / 2.62 us at ff_hot / tt / ss_cold with the estimated wire loads.
The extracted core gives 1.89 / 2.29 / 2.71 us at ff_hot / tt / ss_cold (``signoff run
signoff/core.toml`` at reltol 1e-4 and chgtol 1e-16). At reltol 1e-5 the ss_cold run stopped with
timestep too small as det rose, while ff_hot and tt gave the same figures within 1 ns, so the
configuration of the core runs at reltol 1e-4 and chgtol 1e-16.

On the way:

- With the mirror load, a ramp far above vref turns the ramp side off. The tail then climbs to
  0.86 V, the reference side's channel goes strong, and the next det edge pulled vref down by
  45 mV, which its 20 us time constant held for the next burst. Cascodes with their gates on vss
  hold the pair's drains, and each ramp now stops once its comparator has tripped.
- A ramp stopped and left floating gave the operating point no solution: the noise, decoder and
  rectifier decks, which start at full supply, stopped in gmin and source stepping. Each ramp is
  now reset once its output rises, and a keeper on trip and on gap_trip holds the output until det
  changes.
- The keepers at 0.15 um by 1 um leaked enough at ff_hot to pull gap_trip down against its one
  unit, and the gap came at 1.68 us instead of 3.0 us. At 8 um long they do not.
- Two unit currents of the comparator's tail left the first stage's output to slew 0.27 V on a
  few nA at ss_cold. Eight units cost about 20 nA of idle current at tt, which the idle row carries.

Operating point of the extracted core
-------------------------------------

With the extracted core in place of the schematic blocks, every deck that starts at full supply
failed its operating point: dynamic gmin stepping went down to 2.4e-10 and then gave NaN, true
gmin and source stepping failed, and ngspice's transient operating point, 10 us by default, ended
with vref at 0.194 V instead of 0.150 V (operating-point decks of the core alone at tt, copies of
the extracted netlist). The noise deck stopped there, the threshold bench's two runs of one
sample differed at code 0, the rectifier's trim search ended at code 0, and the packet deck at tt
held det high for 28 us from the first burst (the last is the next note).

Cause: the bias. Its stacked pull-down is drawn as 24 fingers in each of eight stages, which the
extraction lists as 192 devices of 0.5 um where the schematic has eight devices of 24 fingers.
The same extracted netlist with the schematic bias put back in place of its 228 bias devices
solves at once, and node sets on the bias's and the delay line's nodes taken from a transient
solution let Newton converge in one go. Resistors without bends, no junction areas, gmin 1e-10,
rshunt, KLU, more iterations, more gmin or source steps and pivot tolerances did not help, and
node sets from tt did not carry to ss_cold or ff_hot.

What the benches do now:

- The noise, dac and threshold benches take the operating point from a transient of 500 us at
  full supply from an empty circuit with 100 ns steps (``optran 0 0 0 100n 500u 0``). It gives vref
  0.1504 V and pb 0.930 V on the core alone at tt, the same as the schematic's Newton solution.
- With a cell inverter on det, that transient stopped with timestep too small at its first step
  (100 ns and 50 ns steps; 20 ns passed on the core alone but took ten times as long), so the noise
  bench leaves the decoder off. Its gates sit behind the detector's output, not on the preamp.
- The decoder bench, moved onto the extracted core with det_p stepped through 600 kohm and a 10 us
  supply ramp, read its three packets right at tt, but stopped with timestep too small at ss_cold
  as det first rose. It keeps det from a cell inverter into the schematic delay line, and is
  listed; the packet benches carry the extracted core's det and dly into the same decoder.
- The rectifier bench's trim search needs operating points at full supply, and the transient one
  left the bias in its zero-current state there at 100, 50 and 20 ns steps, also with a 10 us
  supply ramp inside it. That bench stays on the schematic bias, detector and dac, and is listed.

Detector held high through the gaps on the drawn core
------------------------------------------------------

On the extracted core the packet deck at tt calibrated to code 14 and then held det high from
67.7 us, the first burst, to 95.4 us (``signoff sim`` of wake_0110 with the core extracted, and a
hand run of its deck cut at 85 us with the detector's nodes saved). det_p fell within 0.5 us of
each burst's end, but the preamp's nodes a and b, which carry 13 and 16 fF of wiring on the drawn
core where the schematic had none, crossed 0.7 us after it, and the output node, 3.4 fF of wiring
against the 0.5 fF estimated, then slewed at about 1 V/us on a few nA and had not reached the
first inverter's threshold when the next burst came. At rest the detector is overdriven only by
the trimmed threshold, about 12 mV, so the currents that pull out down are small.

Tried, on the same hand run with the extracted netlist edited, and then on the redrawn core with
``signoff sim`` of the packet benches at one corner each:

- The output stage placed under its pmos mirror: out 2.8 fF, det still held high.
- Two units on each side of out: det fell, 0.15 us before the next burst at tt.
- The half-strength cross pair on a and b taken out: 0.30 us; with both changes 0.42 us. Drawn
  and extracted, the doubled output stage calibrated two codes lower at ss_cold (code 12 against
  14) and held det high again, so it was taken back.
- Without the cross pair the detector has no hysteresis (-0.01 mV on the threshold bench at tt),
  where the plan asks for 1 to 3 mV. About 0.5 nA switched into b while det is high gave 1.32 mV,
  but the trim then landed a code lower at ss_cold and det fell only 0.06 us before the next
  burst. The same current switched into a while det is low moved the trip by 1.1 mV but gave no
  hysteresis on the threshold bench, and the trim landed lower at tt (code 14) and ff_hot, where
  det stayed high again. Both were taken back.

Fix: no cross pair, and the output stage under its mirror. On the extracted core every packet
decoded right in the three runs made, one per corner: det fell 0.45 us before the next burst at
ss_cold (wake_0110), 0.16 us at tt (wake_0111) and 0.28 us at ff_hot (wake_1110), with decode
margins of 1.16, 0.47 and 0.18 us. Those are under the plan's 0.55 us of det low time and, at
ff_hot, its 0.3 us of decode margin, and the detector has no hysteresis; all three stand in the
pending list. How low the time is follows the code that the trim lands on, because at rest the
detector is overdriven by the four trim steps alone.

DAC steps read short on the extracted core
------------------------------------------

In the CI run of commit 7370d8b the dac bench, which then held each code 5 us and read det_n at
4.9 us, gave a smallest step of 1.89 mV at ff_hot and 1.96 mV at ss_cold on the extracted core,
under the 2 mV row. The short steps came at codes where low bits turn off and a higher bit turns
on (13 to 14, 27 to 28), each followed by a long one, which is a level read before it settled: a
hand run of the same deck at ff_hot with every code held 20 us read the step from 14 to 15 as
1.89 mV at 4.9 us, 1.92 mV at 9.9 us and 2.3 mV at 19.9 us, and all steps 2.31 to 2.85 mV at
19.9 us. The switching units kick pb through their gates, and the bias settles slowly. The bench
now holds every code 20 us (2.91 to 3.06 mV at ss_cold, ``signoff sim``). The SAR's 4 us trials
still see the unsettled level; the threshold rows carry that.

Flip-flop upset in the decoder bench
------------------------------------

With the revised delay line the decoder bench read a match in the middle of the second packet at
tt: wake rose at 44.02 us with no clock edge, 2 us after det rose and just before dly rose, and
fell at the next clock (a copy of the bench's run deck with gap and the gap timer saved). The
register had been cleared by the gap timer 3.5 us after the first packet, as intended. The bench
ran trapezoidal steps at reltol 1e-4, which read every bit with the earlier delay line; the wake
flip-flop changing state with no clock edge pointed at the integration, not at the logic. The same
run deck on gear steps at reltol 1e-4 and chgtol 1e-16 read wake_match 1, wake_after_clear 0 and
wake_joined 0 in 410 s, against 200 s on trapezoidal steps. The decoder bench now runs on gear; the
packet decks keep trapezoidal steps, where the carrier holds the step short.

Planted fault lost to a temporary-file race
-------------------------------------------

In the CI run of commit ff7326d, the build of the ramp_unit_length fault stopped before any check:
the kit's PCell library could not find /tmp/via_stack_code_pre.py while drawing the core. The
library writes each module's preprocessed copy under that fixed name in TMPDIR and deletes it
after the import, and the two planted faults of signoff/core.toml build their layouts at the same
time, so one build deleted the other's file. The run of commit 9fce669, with the same files, did
not meet the race. Each layout build now gets its own TMPDIR from the Makefile; two copies of the
project then built their layouts at once without error (by hand).

Wide fingers in the bias's NMOS stacks
--------------------------------------

The K stack (xnk, eight stages of 24 fingers of 0.5 um) and the ready comparator's copy (xnc, two
fingers of 0.5 um) were to be drawn with one or two wide fingers a stage, so that the extraction
lists 8 or 16 devices a stack instead of 192, at the same total W and L. On the schematic bias
(``signoff sim`` of bias_leaks at each corner) two fingers of 6 um in the K stack and one finger of
1 um in the copy raised the unit current as follows.

=========  ==================  ===================
Corner     0.5 um fingers, nA  wide fingers, nA
=========  ==================  ===================
tt         3.41                5.77
ss_cold    2.57                5.29
ff_hot     4.43                6.34
=========  ==================  ===================

Cause: in the kit's lv nmos model the weak-inversion current per um of width grows with the width
of a finger. At the diode's gate voltage of each corner (probe deck of single devices, l=0.13 um),
fingers of 3 um pass 1.73 (tt), 2.42 (ss_cold) and 1.36 (ff_hot) times the current per um of a
0.5 um finger, and fingers of 6 um 2.46, 3.75 and 1.80 times. The pair's ratio of 24 holds only
because both stacks are built from the same 0.5 um fingers, and the diode stack has only one of
them a stage. A K stack of 7.2 um in two fingers put the unit current back at tt (3.64 nA) but
gave 3.47 nA at ss_cold and 3.86 nA at ff_hot, a corner spread that would move the DAC steps, the
threshold and the start-up time at the corners.

The finger count alone does not explain the failed operating point either. With the 24 fingers of
each extracted stage merged into one device of ng=24, which is the same model, dynamic gmin
stepping found the noise bench's operating point at tt (the whole deck took 2.6 CPU-seconds) and ss_cold, with pb within
2 uV of the transient operating point, but it failed at ff_hot, where det rests high at code 12
and the delay line sits in its burst state (note "Noise bench without an operating point at
ff_hot"). On the unchanged extracted core source stepping found the tt operating point and failed
at ss_cold and ff_hot (copies of the noise bench's run deck with ``op`` in place of the transient).

Fix: the noise and dac benches take a transient operating point of 200 us instead of 500 us. On
the noise bench's deck, 50 us and 100 us left the noise at ss_cold 0.7% and 0.6% above the 500 us
figure, and 200 us gave pb, vref and det within 0.1 mV of the 500 us run (of the DC solution at
tt) and the noise within 0.5 uV. The dac bench's smallest and largest steps moved by about 1 uV at
tt, and at ss_cold and ff_hot they equal those of the CI run of 342a172 to the 0.01 mV recorded.

The threshold bench keeps 500 us. With 200 us and with 300 us the trim at ss_cold ended at code
13 instead of 14, and the threshold read 11.0 mV instead of 13.97 mV (``signoff sim`` of the
threshold bench at ss_cold, with no samples). The operating points agree (pb 0.746206 V and det_n
within 0.01 uV at the first point), but at code 9 the sample taken 0.1 us before the code change
finds det at 1.08 V after 500 us, 0.33 V after 300 us and 0.19 V after 200 us, so the search's
decision there turns on where det is in its transition. This is open. At tt the 200 us run gave
the same trip code (11) and 12.24 mV against 12.235 mV.

The threshold bench has since become one run that replays the search's codes at the SAR's own
timing (each code held 4 us and det read 3.5 us into it) and then sweeps det_p. On it, 200 us and
500 us gave the same trials and final codes (15, 14 and 19 at tt, ss_cold and ff_hot) and
thresholds of 12.214, 13.953 and 10.651 mV against 12.214, 13.954 and 10.665 mV (hand runs of
benches/threshold.py on the extracted core, the corners' headers from the CI run of 64cf6d8).
At ss_cold det read 1.08 V at code 9 after both. The bench now takes 200 us, which saves about
14 CPU-s a sample.

The stacks stay at 0.5 um fingers and the bias is unchanged, so the transient operating point
stays in all three benches. This is open.

Register state lost on trapezoidal steps
----------------------------------------

In ``signoff sim signoff/daywur.toml wake_0110 --corner ff_hot --samples 6`` on the extracted core,
with the packet decks on trapezoidal steps (reltol 1e-4, chgtol 1e-16, ``xtrtol=7``), sample 1
ended with the register at 00000100 and wake low. Register bit0 fell from 1 to 0 about 3.5 ns
before the shift at 83.068 us, while its clock was low. The bench then took each bit from dly at
det's falling edges and printed 10010110, so the failure went unseen. The packet benches now read
the register itself (see below).

``signoff sim`` takes ``--samples`` of 2 or more, so the sample was run alone from the deck that
signoff writes for it (build/signoff/steps-seed/spec/wake_0110/ff_hot_sample_1/run.sp of the
same command at commit 4da0be5, stopped once the decks were written). That deck carries
``.option seed=1``, which is sample 1's seed in every ``--samples N`` run at the default
``--seed 0``. It was run with ``ngspice -b`` and the run's .spiceinit, one thread, with only the
integration options changed and the register bits saved and read after every shift.

.. list-table::
   :header-rows: 1

   * - Options (reltol 1e-4, chgtol 1e-16 in every run)
     - Register at the end
     - det falling edges
     - wake
     - CPU
   * - gear
     - 10010110
     - 8
     - 1
     - 1083 s
   * - trapezoidal, xmu 0.4
     - 00001000
     - 8
     - 0
     - 731 s
   * - trapezoidal, trtol 1 (``xtrtol`` left out of .spiceinit)
     - none: timestep too small at 32.5 us, during the calibration
     - none
     - none
     - 174 s

With xmu 0.4 the register read 00000001 after the first shift and 00000000 after the second,
where 00000010 was due, so the one that had moved into bit1 was lost. Both runs that reached the
packet saw exactly eight falling edges, so no extra clock edge was involved. The register kept its
state on gear and lost it on trapezoidal steps, damped or not, so the loss is taken to be an
integration error in the flip-flops' storage nodes while the clock is low, like the upset seen
earlier in the decoder bench.

Fix: the packet decks run gear at reltol 1e-4 and chgtol 1e-16 (benches/packet_body.sp), and the
rows wake_*_edges (exactly 8) and wake_*_register (no bit unlike the packet) hold the register to
the packet at every corner. The choice was checked on the nominal packets with ``signoff sim
signoff/daywur.toml wake_NNNN --corner CORNER -j 1`` on the extracted core, one corner a run, with
the benches of commit 1bba5be (at tt, wake_0110 and wake_0111 ran the bench of commit f6a64f0,
whose failure checks were then corrected, with the same figures). The run time is the wall time
of each one-thread run on the shared machine, as daywur.walltime measures it.

.. list-table::
   :header-rows: 1

   * - Packet
     - Corner
     - Register at the end
     - det falling edges
     - wake
     - Decode margin
     - Run time
   * - 1001 0110
     - tt
     - 10010110
     - 8
     - 1
     - 0.43 us
     - 1187 s
   * - 1001 0110
     - ss_cold
     - 10010110
     - 8
     - 1
     - 1.18 us
     - 1023 s
   * - 1001 0110
     - ff_hot
     - 10010110
     - 8
     - 1
     - 0.17 us
     - 1117 s
   * - 1001 0111
     - tt
     - 10010111
     - 8
     - 0
     - 0.49 us
     - 1174 s
   * - 1001 0111
     - ss_cold
     - 10010111
     - 8
     - 0
     - 1.18 us
     - 1103 s
   * - 1001 0111
     - ff_hot
     - 10010111
     - 8
     - 0
     - 0.21 us
     - 1166 s
   * - 1001 1110
     - tt
     - 10011110
     - 8
     - 0
     - 0.39 us
     - 1157 s
   * - 1001 1110
     - ss_cold
     - 10011110
     - 8
     - 0
     - 1.18 us
     - 968 s
   * - 1001 1110
     - ff_hot
     - 10011110
     - 8
     - 0
     - 0.18 us
     - 1149 s

Every register matched its packet after each of the eight shifts and at the end.

Note that the det widths of the sample differ between the two methods that reached the end. On
gear the zeros lasted 1.65 to 1.69 us and det was low 0.31 to 0.35 us in the gaps (margin 0.11
us, E 0.65 us), while trapezoidal steps with xmu 0.4 gave 1.24 to 1.28 us and 0.62 to 0.77 us
(margin 0.53 us, E 0.29 us). The earlier comparison at tt agreed within 5 ns. Which of the two is
right at ff_hot needs a run at a tighter tolerance, which has not been made, so the width, margin
and E figures of ff_hot carry that doubt.

Right bits printed, wake low
----------------------------

The stretch row decode_14mv_0110 was missed at ff_hot in the CI run of commit 7370d8b, although
the bench printed 10010110. The bench that reads the register (commit f6a64f0), run on the steps
that CI used (trapezoidal, reltol 1e-4, chgtol 1e-16) in place of gear, shows why (``signoff sim
signoff/daywur.toml wake14_0110 --corner ff_hot``, extracted core, 767 s).

.. list-table::
   :header-rows: 1

   * - Shift
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Register read
     - 00000001
     - 00000010
     - 00000100
     - 00001001
     - 00000000
     - 00000001
     - 00000011
     - 00000110
   * - Register due
     - 00000001
     - 00000010
     - 00000100
     - 00001001
     - 00010010
     - 00100101
     - 01001011
     - 10010110

det fell exactly 8 times. dly was high at the falling edge of every one (delay 1.90 to 1.92 us
against widths of 4.01 to 4.09 us) and low at every zero (widths 0.79 to 0.85 us), so a read of
dly at det's falling edges gives 10010110. The register itself lost the two ones that it held
(bit3 and bit0) between the fourth and fifth shifts, with no clock edge, and ended at 00000110
with 10 bit errors over the nine reads. The header never stood in bit7 to bit4, so match and wake
stayed low. With exactly eight edges the detector added no clock, and the loss matches the one of
the previous note. The 14 mV packets have not been run on gear steps yet, so the row stays pending.

Time reversal in the SAR's co-simulation
----------------------------------------

To shorten the packet benches, their calibration was run at looser tolerances up to 61 us and at the
deck's own after a stop and resume. At reltol 1e-3 and the default chgtol the calibration of a hand
run of wake_0110 cut at 66 us took 14,534 Newton iterations instead of 59,220, with the same code
and cal_done and det_n within 5 uV at 60.9 us (tt, extracted core). The whole deck, run by `signoff
sim` at tt, read the same bits with every width and delay within 0.5 ns, but ngspice printed "time
reversal in Icarus Shim VPI" at 41.50 us, just after a code change, and signoff counted the run as
giving no value. The message means that ngspice evaluated the d_cosim device at one time point and
then went back to an earlier one, which Icarus cannot follow. The hand run with the same options
gave no reversal, so it depends on the exact steps and was not chased further. The packet benches
now loosen chgtol alone (to 10 fC) for the calibration and keep reltol 1e-4, which gave no reversal
at tt, ss_cold or ff_hot (wake_0110, `signoff sim`, extracted core).

The packet decks then moved to gear steps, and the same change was checked there on a hand run of
the wake_0110 deck that `signoff sim` writes at tt (extracted core, one thread), with the charge
tolerance and the clock stop applied. It gave code 15, cal_done at 64.5033 us, 8 det falling
edges, the register at 10010110, wake 1 and a margin of 0.42994 us, against 0.42972 us without
the change, in 752 CPU-seconds. The run without the change took 1,187 s, but on a machine with
about eight other runs beside it, so the saving on gear is not measured like for like.

Register read stopped by a node below ground
--------------------------------------------

The first packet body that read the register tested each level read against 0 V to tell a
failed measurement from a real one. In ``signoff sim signoff/daywur.toml wake_1110 --corner
ss_cold`` (extracted core, gear steps, bench of commit f6a64f0) a register bit at logic 0 read a
few microvolts below ground after the sixth shift, the bench took it for a failed read and
stopped, although it had counted 8 edges and the register was right through the fifth shift.
Fix: the failed-read sentinel is -1 V and reads are tested against it (commit 52faf26). The same
packet then gave 8 edges, register 10011110 and wake 0 at ss_cold, and the CI run of commit
64cf6d8 read every packet at every corner.

Register bits lost at a charge tolerance of 1 fC
------------------------------------------------

To cut the packet benches' cost, the packet itself (after the calibration, which runs at 10 fC)
was run at chgtol 1e-15 instead of 1e-16, gear steps and reltol 1e-4 unchanged. Hand runs of the
wake_0110 deck that ``signoff sim`` writes (extracted core, one thread, RTL sampling det 2 us into a
trial) gave at tt the register 10010110 and wake 1, but at ff_hot the register read 00010000 after
the fifth shift and 10000110 at the end, five bits unlike the packet, and in ff_hot sample 1 it
ended at 00001100. wake stayed low in both, and the runs cost no less CPU time on the loaded
machine (789 to 867 s against 779 s for sample 1 at 1e-16). The storage nodes of the kit's
flip-flops hold about 1 fF, so at 1 fC the step control no longer follows their charge, as it did
not on trapezoidal steps. The packet benches keep chgtol 1e-16.

Gear steps of order 3 (``maxord=3``) on the same three decks gave the same register, wake, margin
(0.42994 us at tt, 0.17226 us at ff_hot, 0.11238 us in sample 1) and E as order 2, at the same cost
(839 to 858 CPU-s), so the packet decks keep the default order.

Step limits that stopped the cheaper benches
--------------------------------------------

The idle, delay_line and startup benches were made cheaper by raising their step limits where
nothing switches, on decks that `signoff sim` wrote for the extracted core. Some limits stopped
ngspice with "timestep too small" and were not kept.

- The delay_line deck at a 100 ns limit stopped at 4.86 us on det_p during the supply ramp at
  ss_cold (hand run of the deck of ``signoff sim signoff/daywur.toml delay_line --corner
  ss_cold``). It ran at tt and ff_hot, where the gap moved by up to 6.2 ns. At 50 ns it ran at
  every corner with the receiver's options, but with the core's (reltol 1e-4, chgtol 1e-16) it
  stopped at 55.32 us, as det first rose, at ss_cold, both clean and with the planted
  ramp_unit_length fault (``signoff run signoff/core.toml --only faults``). The bench runs at
  20 ns, which ran at ss_cold on both sets of options. The fault itself gives D of 1.51 us at tt
  and 1.21 us at ff_hot at 50 ns, so core_delay still fails, but 1.82 us at ss_cold at 20 ns,
  inside the row, so that corner alone would not catch it.
- The startup deck on the 1 ms ramp at a 1 us limit stopped at 420 us on vdd at tt. It runs at
  200 ns on that ramp and keeps 20 ns on the 10 us ramp.
- The idle bench now simulates the SAR's gate netlist in a run of its own. At a 1 us limit that
  run stopped at 2.05 us on the supply ramp, and its failed average printed 0 A as the leak, so
  the power would have read low. That run now keeps the receiver's 50 ns limit, and both runs
  fail the bench unless they reach 120 us. At ss_cold the gate netlist's run still stopped at
  4.19 us on leak_boost (``signoff sim signoff/daywur.toml idle --corner ss_cold``). The idle
  rows are judged at tt alone, and the combined deck was never run at ss_cold, so whether the
  gate netlist alone is the cause is not known.

Calibration stopped at ss_cold with the cascoded DAC and the bias's ready
-------------------------------------------------------------------------

The DAC's group cascodes (with their gate diode fed from nb) and the bias's buffered ready (with
the SAR's wait for it) were each built and checked on their own, and then taken into one tree
(commit 06e4b21). In the CI run of that commit on a clean clone, `signoff run signoff/core.toml`
passed, but in the receiver's configuration the calibration bench at ss_cold stopped with
"timestep too small" at 8.42 us on the supply ramp (trouble with node id3), the three packet
benches at ss_cold stopped at 4.34 us, the noise bench's transient operating point failed at
ff_hot, and wake_1110 at tt counted 7 det falling edges instead of 8 (register 01001111 after the
seventh shift). Neither change had been run with the other at ss_cold, and the cause was not
found in the time left. Both were taken out of the tree again (commits f430e4a and 7271c99), and
remain on their own branches; the SAR's sample in the last microsecond, the threshold bench's replay and the cheaper
benches stay. The run also showed the packet runs at tt and ff_hot at 862 to 936 CPU-s each,
against 704 to 767 s in the CI run of 64cf6d8. The ready buffer and the SAR's wait then came back
alone (commit b751325), and the CI run of 46d2d3c, which holds them, passed at every corner on the extracted core; the
cascodes stay on their branch, and have not been run again with the buffer.

DAC not settled at the SAR's sample
-----------------------------------

With the SAR's sample moved to 3.5 us into each trial, the dac bench's replayed searches read
det_n 2.48 (tt), 2.92 (ss_cold) and 2.11 (ff_hot) DAC steps from its settled level at the sample,
the worst after the jumps 16 to 24, 0 to 16 and 3 to 16 (``signoff sim signoff/daywur.toml dac`` on
commit 5012407, extracted core). Cause: a switched-off group's drain floats up to vdd, because its
units stay on with pb on their gates, and when the group's switch closes the drain falls by about
1.1 V and kicks pb through the units' gate-drain capacitance; pb then recovers through the bias's
nA diode current over several microseconds. Cascodes under the groups, biased from a narrow diode
fed from nb, cut the swing to 0.13 to 0.2 V and gave 0.70, 0.80 and 0.56 steps on the extracted
core, and a 0.5 pF capacitor from pb to nb pushed the bias's start-up at tt to 48 us and was taken
out (runs on a branch of their own). The cascodes were then taken out with the ready buffer after
the CI run of 06e4b21 (note above), so this tree's DAC is unchanged and the row dac_settle is open.

Control-script names that clash with saved nodes
------------------------------------------------

The first run of the replaying threshold bench (hand run at tt of commit 5012407's draft, extracted
core) printed "alter: too many args" at every code change and never changed the code, so the
sweep found no trip. The control script kept the code in a variable named ``code``, while the deck
also saved ``v(code)``, so ``$&code`` expanded to the whole saved vector. The same run printed a
line starting "rest" from ngspice's operating-point listing (the node ``rest``), which the bench
read as its own rest level. Fix: the variable is ``setting`` and the bench prints ``rest_level``;
the dac bench saves only det_n. The runs after the fix are those named in the README.

Bias start-up slowed by the ready buffer
----------------------------------------

The start-up comparator's node (renamed started) now drives a two-stage buffer that brings ready
out of the core. In the first drawing the buffer sat at the end of the bias rows, and started ran
to the gate of its first nmos through the channel under the bias nmos row, beside nb's tracks.
started then carried 19.1 fF of wiring (13.4 fF before), 4.3 fF of it to nb, and pb settled in
26.3 us at ss_cold against the 20 us row (``signoff sim signoff/daywur.toml startup --corner
ss_cold``, extracted core, commit df5b0a8 and the layouts before it; 24.0 us once ready_n was kept
away from started, 22.9 us with the smallest first stage). Hand runs of that deck showed the
coupling to nb as the main cause: with it cut back to 1.78 fF pb settled in 20.0 us, while
removing the first stage's gates from started gave 22.6 us, and 5.7 fF more to vss on the
earlier core gave 20.5 us against 19.3 us. Fix: the buffer's first nmos is turned over, so that
started meets its gate above the nmos row. started now carries 14.9 fF, 1.79 fF of it to nb, and
pb settles in 19.8 us at ss_cold (same bench, commit 0268e66).

ready marks the loop's start, not a settled bias
------------------------------------------------

The comparator trips once the pb diode carries half of what the loop pulls from it, which happens
soon after the loop starts. On the 10 us ramp ready rose 0.3 us after the supply crossed 1.08 V at
tt, while pb took another 18.4 us to settle within 2 percent (startup bench, extracted core, first
drawing of the buffer), and at ss_cold it rose at 3.3 us with pb settled at 19.8 us (the same
bench on commit 0268e66). A search that started a few clocks after
ready would still trim against a moving unit current. The SAR therefore counts 20 synchronised
clocks of ready before the search, on top of the 24 settling clocks that boost needs.

Threshold runs stopped at the coil's node
-----------------------------------------

The CI run of commit 4f2dfb6 failed on threshold_mismatch alone: tt mismatch sample 19 stopped with
"timestep too small" at 129.4 us, trouble with node coil, while det released on the sweep's
falling ramp; a clean-clone run of the same commit stopped in the same place, and so did a hand run
of benches/threshold.py with that sample's header. The coil and tank ring at 13.56 MHz after every
code change and det edge, and at det's release gear could not find a step. On that sample (hand
runs of the bench's deck, extracted core of 4f2dfb6) each of these got through: 1000 Newton
iterations a step instead of 100, a 20 ns step limit, 1 pF across the coil, the coil replaced by its
17 ohm, and the rectifier's input tied to vss without tank or coil. Over all 23 runs on the core
with the bias's ready buffer (``signoff sim signoff/daywur.toml threshold`` in a worktree of
this tree, extracted core), 1000 iterations still stopped samples 7 and 17 the same way, and the coil as its
resistance stopped sample 12 at node rf; the calibration bench at ss_cold, tried once with the coil
as its resistance (hand run, extracted core), stopped at 53 us. Tying the rectifier's input to vss got samples 7, 12, 17
and 19 through but moved their final codes by one to four (7: 14 to 10, 17: 17 to 15, 19: 17 to
18), because the search decides on a DAC that has not settled (D4 and its note above), so small
changes to what loads det_p move the sampled det_n by a step or more. On samples 7 and 17 the
20 ns step limit and 1 pF across the coil gave the same codes (14 and 17) and trips within 0.5 uV,
with 1 pF at 0.64 to 0.85 of the CPU time. Fix: the threshold bench's coil carries 1 pF of winding
capacitance across it, at the default of 100 iterations; all 23 runs then finished, with 12.214 mV
at tt (code 15), 13.953 mV at ss_cold (14), 10.652 mV at ff_hot (19) and 10.38 to 18.50 mV over
the 20 samples (the same ``signoff sim``, extracted core).

Packet decks' clock stopped before the calibration ended
--------------------------------------------------------

With the bias's ready in the tree again, wake_0110 at ss_cold printed "cal_done never rose"
(``signoff sim``, extracted core). The SAR now waits for ready to be counted, and at ss_cold it
ended the search one clock later, at 66.50 us, while the packet decks' host clock made its last
cycle at 66.5 us, 1 us before the packet at 67 us. Fix: the packet starts at 112 us, after the
latest calibration that the specification allows (100 us after the supply crosses 1.08 V, at 10 us
on the slowest supply), which also leaves room for a repeated search. The same deck then woke at
ss_cold with code 14, 8 det edges, the register right and a decode margin of 1.14 us.

Host clock's edges after calibration
------------------------------------

With the packet at 112 us, the first run of wake_0110 at ss_cold took 62,118 timepoints after
61 us (hand run of the deck with ``rusage``, extracted core): about 455 every 4 us from cal_done to the packet,
with the carrier off and the search ended, against 5,300 to 7,200 every 4 us in the packet. The
one source still moving there was the host clock, gated by cal_done in the NOR but toggling on
until 1 us before the packet. Fix: the packet and idle benches' control scripts stop at cal_done and hold the clock's source
high, as a host may once cal_done is high. A check deck showed that ``alter`` of the pulse's
parameters removes its later edges, and that the stop must be deleted before resuming.

Idle bench stopped during the search
------------------------------------

With the bias's ready in the tree again, the idle bench at tt stopped with "timestep too small"
(cause unrecorded) at 41.8 us, in the search, as det fell after a code change (``signoff sim`` of
the bench, extracted core). Hand runs of its deck with signoff's start-up file, on the same
extracted core, stopped at the same
time with and without the new stop of the host clock, so the clock's stop did not cause it. With a
time step argument of 1 ns instead of 5 ns, a 20 ns step limit, reltol 1e-5 or chgtol 1 fC the run
finished, and all four gave 270.70 nW at 346, 389, 533 and 441 CPU-s. Fix: the receiver's run of
the idle bench takes 1 ns.

Packet calibration at reltol 1e-3
---------------------------------

The packet decks' calibration, up to 61 us, cost about 165 CPU-s of each packet run. Hand runs of
wake_0110's deck from the CI run of 46d2d3c (extracted core), cut at cal_done, at reltol 1e-3 instead of 1e-4 up to
61 us reached cal_done at the same time (64.5032, 66.5035 and 63.5032 us) with the same code (15,
14 and 19) at tt, ss_cold and ff_hot, in 2,798 to 3,032 timepoints instead of 5,433 to 5,925. The
change went in as commit 2aff9dd. Its CI run on a clean clone gave the same codes, edges, registers
and wake in every packet, with margins within 0.2 ns of the run of 46d2d3c, and 203.3 CPU-minutes
in benches, but at ff_hot all three packet runs printed "time reversal in Icarus Shim VPI" during
the search (at 36.5 and 44.5 us), which the hand run at ff_hot had also printed three times and
was missed there, and signoff took no value from those runs (SIGNOFF FAIL). The likely cause is
that the looser steps are rejected after a SAR event, which the co-simulation cannot take back
(note "Time reversal in the SAR's co-simulation" above); this was not checked further. Not kept: the change was reverted
(commit 4135a45), and the packet decks calibrate at reltol 1e-4 as in 46d2d3c.

Merged fingers and the packet calibration
-----------------------------------------

Magic lists every gate finger of the drawn core as a device of its own, 393 in all, 192 of them
the bias's K stack and its comparator copy. In a hand run of wake_0110's deck from the CI run of
f5eecec at tt, cut at 66 us, with signoff's start-up file and Magic's unmerged extraction of the
core, device evaluation took 166 of the 186 s (``.option acct``: 34,824 Newton iterations for 8,527
timepoints, 2,105 of them rejected). The benches now simulate that extraction with its exactly
parallel fingers (same nodes, model and every size) merged into one instance with m, 156
instances in all (``make pex``, ``daywur/parallel.py``). A probe deck of single kit devices at tt,
three parallel fingers against one with m=3, gave the same drain current to ten digits.

The first hand run of the merged netlist, the same cut deck at tt, stopped with timestep too small
(cause unrecorded) at 38.70 us, during the search. Hand runs of the same deck that merged every
group but those of one block (the DAC, the detector or the delay line), or every group but those
with a node on vdd, finished, each with code 15 and cal_done at 64.503 us, as the unmerged run did,
so no one group caused it. The cause found is only that the merged netlist takes other steps
through the search. Fix: every node has 1e14 ohm to ground (``rshunt``, 12 fA at 1.2 V), with
which the fully merged hand run finished with the same code and cal_done.

In ``make signoff`` on the tree of commit 4d957a2 before its threshold coil change (extracted core,
merged) the nine nominal packets gave the codes, registers, wake and margins of the CI run of
f5eecec (0.4221 us at tt for wake_0110 in both), in 493 to 588 instead of 685 to 798 CPU-s a run,
and the CI run of 4d957a2 gave the same. Under mismatch the kit draws one deviation of width and
length for each instance, so merged fingers share theirs where separate fingers averaged them: the
threshold over the 20 tt samples went from 10.38 to 18.50 mV (CI run of f5eecec) to 9.557 to
19.014 mV (CI run of 4d957a2), while the three nominal corners moved by 2 uV at most (12.214,
13.952 and 10.654 mV in the CI run of 4d957a2), all on the extracted core.

Threshold samples at the coil's node with the shunt
---------------------------------------------------

In that ``make signoff`` (extracted core, merged, with the shunt) tt samples 6 and 13 of the
threshold bench stopped with timestep too small at the coil's node, at 132.6 us in sample 6, as
det was released on the falling ramp. Cause: the node between the coil's inductance and its
17 ohm held the 1 pF of winding capacitance, a 17 ps pole, on which gear's steps failed once the
shunt changed the step sequence. Hand runs of both samples' decks from that run finished with the
shunt taken out, with a 20 ns step limit, or with the coil's resistance first and its inductance
next to rf, so that the node inside the coil holds no capacitance, and all gave the same final
codes (13 and 16) and trips within 1.2 uV of each other. Fix: the coil's resistance comes first
and the 1 pF sits across the coil's ends. ``signoff sim`` of threshold at the three corners and
over the 20 tt samples on the tree of commit 4d957a2 (extracted core) then finished in every run,
with 12.214, 13.952 and 10.654 mV and 9.557 to 19.014 mV over the samples, the figures of the CI
run of 4d957a2.

Threshold replay wrote over the ngspice log
-------------------------------------------

In the threshold bench's run folder the ngspice log of the search was search.log, and the Icarus
replay of rtl/sar.sv then wrote its own output to the same name, so a failed sample (ss_cold sample
11 in the three-corner mismatch run below) kept no record of its sweep. Cause: both steps took
the deck's name for their log. Fix: the replay writes replay.log and replay.vvp (commit 4d957a2).

Planted ramp fault on a stale extraction
----------------------------------------

In the first ``signoff run signoff/core.toml`` with the merged netlist, the planted fault
ramp_unit_length was not caught: its three core_delay runs gave no value, because the fault's
build was ``make layout``, which left the copy's merged netlist from before the patch, and signoff
found it unlike the patched schematic (50 against 51 sg13_lv_pmos). Cause: the merged netlist is
made by ``make pex``, which the fault's build did not run. Fix: that fault's build is
``make layout pex``; ``signoff run signoff/core.toml --only faults`` then caught both faults, and so
did the CI run of 4d957a2. The via fault keeps ``make layout``, because ``signoff extract`` refuses
a layout that LVS does not match, and LVS is the check that must catch it.

Threshold bench over mismatch at ss_cold
----------------------------------------

``signoff sim`` of threshold at the three corners with 20 samples each, outside CI, on the tree of
commit 4d957a2 (extracted core, merged), stopped ss_cold samples 11 and 19 with "the probe lifted
det_p less than 27 mV above rest"; the other 18 gave 12.182 to 19.637 mV, and ff_hot 6.63 to
14.673 mV. The specification sets its mismatch samples at typical, where all 20 finished. Cause not
investigated (the sweep's record of sample 11 was lost, see the replay's log above), and no fix
yet; it stands in the pending list (threshold_corners).

Packet deck under mismatch stopped during the search
----------------------------------------------------

``signoff sim`` of wake_0110 at ff_hot with ``--samples 2`` on commit 4d957a2 (extracted core,
merged) woke in sample 1 (code 19, 8 det edges, the register right after every shift, margin
0.519 us), but sample 2 stopped with timestep too small (cause unrecorded) at 48.6 us, during the
search, and printed "cal_done never rose". It is the same kind of stop as the merged netlist's at
38.70 us before the shunt. Cause not yet found, and no fix yet: no row runs the packets over
mismatch yet, and the packet rows over samples stand in the pending list (packet_mismatch).

Packet runs tried for time and not kept
---------------------------------------

Hand runs of wake_0110's deck from the CI run of f5eecec at tt, with signoff's start-up file and
the unmerged extraction: the host clock's edges at 10 ns instead of 2 ns printed "time reversal in
Icarus Shim VPI" at 5.0 us and stopped with timestep too small at 53.3 us; the calibration at reltol 3e-4 took 759
instead of 802 s in all, the same code and margin; the packet after cal_done at reltol 2e-4 took
681 s with 23% fewer timepoints after cal_done, but moved the margin from 0.4221 to 0.4409 us. None was kept. These runs shared the machine four or five at a time, so their times compare only
with each other.

Detector too slow to decide
---------------------------

The detector of the drawn core had a diode-loaded preamp at 15 nA a side into a half-ratio output
stage of 7.5 nA with 2 um and 4 um long mirrors. Stepped across the trip of its trimmed code
(response bench, extracted core, tt, the circuits of commit 87b0122 with the bench of commit
d0a0d33), det followed in 0.54 us up and 0.60 us down at four DAC steps of overdrive, and in 0.62
and 0.86 us at one step. The output node slewed on a few nA, and the long mirror gates on a and b
added to their wiring. Over mismatch this left the output node short of the first inverter's
switching point within a 1 us gap.

The attempts below were hand runs of a probe deck of the detector's schematic alone, with an ideal
bias current into a pb diode and estimated wiring, at tt, ss_cold and ff_hot:

- A mirror ratio of 3 with the same long mirrors gave 0.38 to 0.44 us at four steps. The ten
  mirror gates on a and b, about 10 um2, set the preamp's pole.
- Short 0.5 um mirrors without cascodes gave 0.20 to 0.26 us, but the output stage's gain fell to
  about 30 to 40. At ff_hot, where long lv NMOS diodes sit near 60 mV, the output node rested at
  0.34 V with four steps of overdrive and the first inverter drew 1 to 2 uA.
- Gain before the output stage (a 5-transistor preamp into a common-source stage) gave 0.67 to
  2.5 us. With four steps of overdrive at rest its high-impedance node sits at a rail and slews
  back on the preamp's few nA.
- Output mirrors of 0.15 um width took 2.5 us at ss_cold, where the narrow devices' threshold cut
  the mirror ratio.

The fix keeps short 0.5 um by 0.5 um units for the loads and the output mirrors, at a ratio of 3,
and cascodes the NMOS mirror outputs from a bias of one unit into two minimum-length diodes (0.31 V
at ff_hot, 0.74 V at ss_cold in the same probe deck), so that the output node swings from rail to rail. The tail grew from
9 to 12 units. On the extracted core det follows in 0.33 us up and 0.33 us down at four steps and
0.54 and 0.90 us at one step at tt (response bench on commit 45501f5, each delay taken from the middle of a 100 ns edge; on commit 10b3187, from the start of a 50 ns edge, 0.37 and 0.34 us), against 0.2 us and
2 us. The four-step rows stay open: the output node must still slew about 0.6 V on about 20 nA into
about 8 fF, of which 5 fF is wiring. In the probe deck (schematic) 15 tail units gave 0.25 and 0.23 us
for about 34 nA more, and the idle row's margin (402.5 nW against 500 nW at tt, idle bench on commit
d0a0d33, extracted core) was kept instead.

Detector output chattering on the drawn core
--------------------------------------------

With the faster detector drawn, the matching packet at tt counted 33 det falling edges and read
11111111 (wake_0110 at tt, extracted core, commit d0a0d33). At the end of each burst det toggled
four times in 60 ns while the output node crossed the first inverter's switching point at about
1 V/us (probe deck of the receiver at a fixed code with two bursts, extracted core). Magic's
extraction showed 0.81 fF from det to c, the PMOS mirror's gate, and 0.35 fF from det to det_n.
Both couple det's edge back against the output node: a 32 mV kick on c cuts the mirror's current
by more than half for about 17 ns, and a 10 mV kick on det_n is three DAC steps. The inverter
devices now sit at the far end of the detector's rows from the PMOS mirror, which removed the
coupling to c, and det_n carries a 0.3 pF capacitor (cap_cmim), which cuts its kick to about 1 mV.
The same probe deck then gave one clean edge at each burst's start and end at tt and ss_cold.

DAC kicks pb during the search
------------------------------

A switched-off DAC group's drain floats up to vdd, and when its switch closes the drain falls to
det_n and kicks pb through the units' gate-drain capacitance, so det_n was 2.48 (tt), 2.92
(ss_cold) and 2.11 (ff_hot) steps from settled where the SAR samples det (dac bench, extracted
core, CI run of commit 4d957a2). Capacitors from pb to each code bit, the polarity that cancels,
got no lower than 0.63 step at tt (hand runs of the dac bench's deck on the extracted core of
commit 87b0122, with ideal capacitors), because a drain falls in
nanoseconds when its bit comes on but rises over about a microsecond when it goes off. While
dec_rst_n is low, every off group's drain is now held at vss by a minimum dump NMOS gated by
NOR(code_k, dec_rst_n). At the release a PMOS per bit snaps the off drains to vdd, and an inverter
on each drain pulls a MOS capacitor from pb in the same few nanoseconds, so that the drains'
charge on pb cancels. These were the runs that shaped it (dac bench, extracted core, hand runs of
its deck in between):

- A cap_cmim small enough for the one-unit groups broke DRC rule TM1.a, because the PCell's
  TopMetal1 is the plate less 0.39 um, so the capacitors are short PMOS devices (l=0.13 um, 0.91 fF
  a um of width, sized from each drain's extracted wiring to pb).
- 4 um long capacitors put about 100 um2 of gate on pb and raised the error to 0.65 step.
- A 0.5 um by 0.5 um dump dumped its channel charge into the one-unit drain, which went to
  -50 mV, so the off switch conducted from det_n and det rose. The dumps are minimum devices.
- Without the pull-ups the one-unit drain climbed for about 6 us after the release, so its
  capacitor fired late.
- The pull-ups' supply first floated while dec_rst_n was low, and the core_delay run stopped
  at ss_cold during the supply ramp (timestep too small at det_p). It is now driven both ways.

The trials without a det edge then settle within 0.16 step. The row stays open at 0.47 (tt), 0.56
(ss_cold) and 0.55 (ff_hot) steps (dac bench, extracted core, commit d2348fd), because every
trial in which det changes state starts or stops the delay line's gap timer, which kicks the delay
line's bias_local by about 5 mV, and that reaches pb through the delay line's 1 Mohm. The kick
always pushes det_n away from the trip, so it cannot turn a decision over. Within 3 us of the
release det_n is back within 0.15 step at tt and ss_cold. At ff_hot it settles about 0.9 step
higher after the release than during the search, because the off switches leak from drains at vdd
into det_n.

Packet decks stopped under mismatch
-----------------------------------

In tt mismatch sample 2 of wake_0110 (fixed seed 2) the transient stopped with timestep too small
at 45.2 us, during the search, with out near 0.2 V and nothing switching, and ngspice named no node
(`signoff sim` of wake_0110 at tt with two samples, extracted core, commit 10b3187's circuits).
Saving more nodes or raising itl4 to 100 changed nothing (hand runs of its deck). At reltol 3e-5 in
the calibration phase the deck ran through, and the sample woke with code 15, 8 det edges, the
register right and a margin of 1.04 us (the same run with the calibration of commit 4a0679d);
chgtol 1e-16 there ran through too, at 60% more CPU time to 47 us against 11% for reltol 3e-5.
With the DAC's dumps added, wake_0111 and wake_1110 at the nominal ff_hot draw then stopped the same
way at 57.75 us at reltol 3e-5 (commit 1b46f9a), while their deck ran past 59 us at 1e-4 and at 1e-5
(hand runs, 142 and 227 CPU-s to 59 us). In ff_hot sample 2 on the earlier detector the transient
had stopped at 48.6 us, 0.12 us after the code stepped from 10 to 11, and chgtol 1e-16 or reltol
1e-5 ran it through (hand runs of its deck, commit 87b0122's circuits). The stops move with the
tolerance and name no node, and each came during the search with the SAR in Icarus, so their cause
is not found. The packet decks search at reltol 1e-5, the one setting that ran every stopped deck
through, at about 60% more CPU time in the search.

The same kind of stop then met the calibration bench at ff_hot in the CI run of commit 3d7f848, at
45.8 us at reltol 1e-4. At 1e-5 it stopped at 32.5 us at node vsupply#branch, also with a 100 ns
step limit, at 1e-4 with chgtol 1e-16 it had not reached 45 us when it was stopped, and at 3e-5 it
ran through (hand runs of its deck, then `signoff sim` at the three corners on commit 02bf21e:
55.50, 55.50 and 55.32 us). In the same CI run ff_hot sample 8 of the threshold bench stopped at
the coil's node during the static trip's code steps at reltol 1e-4. At 1e-5 all 20 ff_hot samples
finished (commit 365a06e), but ss_cold samples 15 and 18 stopped the same way. At 3e-5 all 60
samples and the three nominal runs finished (`signoff sim` of threshold at the three corners with
20 samples, commit fa7619e), and the code steps run there.

Before, a deck whose transient stopped went on to resume with d_cosim attached, which could hang
until the bench's time limit. Every run and resume of the packet decks is now checked against the
time it should have reached, and the deck quits with a message. A current source that forced a
stop at 40 us and at 118 us in a copy of the deck showed both quits (hand runs outside the tree).

Threshold bench probe too weak for some samples
-----------------------------------------------

ss_cold samples 11 and 19 of the threshold bench stopped because the probe lifted det_p less than
27 mV above rest. det_p carried only 38.6 and 53.0 kohm there at 30 mV (the bench's
det_p_load_kohm), against 87 to 713 kohm in the other samples, and the 31 mV ramp through 10 kohm
reached only about 25 mV. The ramp now reaches 40 mV through the same 10 kohm. A 1 kohm probe had
fixed those two but stopped ss_cold sample 3 with timestep too small at the coil during det's
release, and the 40 mV ramp then stopped tt sample 15 the same way, which itl4 of 1000 did not
cure. The sweep runs at reltol 1e-5, and all 63 runs of the three corners with 20 samples each
finished (`signoff sim` of threshold at the three corners with 20 samples, commit dd4a084,
extracted core with the earlier detector).

The search's final code against the static trip
-----------------------------------------------

The threshold bench now measures the trip code by holding the code 30 us a step, down and then up,
with det_p at rest. With the earlier detector and DAC the final code was one code under the static
trip plus four at tt and ff_hot, and up to two under in three ff_hot samples, the three lowest
thresholds (threshold bench with 20 samples, extracted core, commit dd4a084). At tt the trial at code 11 read det low 3.5 us into the trial, with
det_n 0.74 mV above its settled level, while the same code held 40 us reads high from 4 us on.
The search samples before det_n and det have settled (dac_settle).

Detector oscillating at its trip
--------------------------------

Held exactly at its trip, the receiver does not settle: det toggles with a period near 20 us while
det_n swings between 40.2 and 44.0 mV and pb between 928.2 and 931.3 mV (hand run of the noise
bench's deck at tt, code 14, det_p 12.5 mV above rest, extracted core). det's state moves pb
through the delay line and its bias, and pb moves det_n through the DAC's units. Below the trip
the circuit settles. The noise bench therefore takes its point with out at 0.47 V and det low,
0.1 to 0.45 mV of input below the trip, where the stage's gain is 270 to 330 (noise bench at the
three corners, extracted core, commit 0142a87), with the operating
point from a 600 us transient, because 200 us left out unsettled at ss_cold.

Start-up slowed by the DAC's release capacitors and the detector's tail
-----------------------------------------------------------------------

With the DAC's dumps and release capacitors drawn, the bias's unit current on the 1 ms ramp at tt
ran 2.10% above its final value at the end of the ramp, and bias_startup read 100.25 us against
20 us (startup bench, extracted core, commit d2348fd). Each off drain and its release capacitor's
plate are complements, so one of the pair always sat on a fixed node while the supply ramped, and
that plate's C dV/dt flowed through the bias's diodes on pb. Hand runs of the bench's deck at tt
with the extraction edited gave 2.113% as drawn, 2.097% without the dumps, 2.075% with the drains
pulled to vdd (what gating the dumps with the SAR's boost would give), 1.964% with drains and
plates both at vdd, and no change from an ideal 30 or 60 fF from pb to vdd. While the host's rst_n
is low, the DAC now pulls every off drain and every plate to vdd (the release inverters became
NAND gates with rst_n), at the cost of one uncancelled kick on pb when rst_n rises, at least 24
clocks before the first trial. That met the 1 ms ramp at every corner (commit 3a2c2c4), but left
the 10 us ramp at ss_cold at 20.53 us, where the tree before it had read 20.10 us in a hand run:
the decided detector's 12 tail units and cascode bias put 13 full units of gate on pb. Their units
became 0.5 um by 2 um, the bias unit's ratio on a quarter of its gate, which carry 1.00, 0.90 and
1.14 of the unit current at tt, ss_cold and ff_hot (probe deck against a 1 um by 4 um unit on the
same pb), and bias_startup read 17.39 (tt), 19.70 (ss_cold) and 17.87 us (ff_hot) on the 10 us
ramp and 0, 0.81 and 0 us on the 1 ms ramp (commit 3d7f848, extracted core).

The redrawn DAC devices met three layout faults on the way (`signoff run signoff/core.toml` of
each draft): the pull-up supply's drop and a gate drop 0.35 um apart broke DRC rule M2.a at the
DAC's switch row, another placement broke NBL.a, and one that was DRC clean put 7.7 fF of the
s3 drain's wiring beside det_n and brought the 1 ms ramp's miss back (100.09 us at tt). The gate
devices start at x = 149.6 um in the switch row, which is clean, and the release capacitors are
sized from the extracted wiring of that layout.

Response bench read hysteresis that was the ladder's
----------------------------------------------------

The first response bench bisected the probe's level and read the trip 1.7 mV lower from above
than from below (schematic core, tt, commit d0a0d33), with a detector that has no positive
feedback. After a high level the rectifier ladder's capacitors hold det_p above the probe's level
through its 10 kohm for a while. The bench now reads det_p itself at each bisection step, and the
two trips agree within 0.06 mV at every corner (CI run of commit 3d7f848, extracted core). With
the decoder's cells on det, the bench's 200 us transient operating point stopped with timestep
too small on the extracted core, so the bench loads det with the delay line alone.


Bias start-up over its limit at ss_cold_high
--------------------------------------------

With the present bias, the start-up fails its 20 us at the crossing ss_cold_high (ss, 1.32 V,
0 C), while it holds at the three sign-off corners. The 12.5 us of the crossings table is a figure
of the earlier circuits. The cause has not been looked for and nothing is changed yet; the miss
stands in the pending list under crossings.
