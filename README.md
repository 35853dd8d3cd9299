# Daywur

Daywur is an addressed wake-up receiver IP for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It listens to a 13.56 MHz inductive link with no clock running, decodes an 8-bit pulse-width-coded packet and asserts wake when the packet is header 1001 followed by the node's 4-bit ID. A 1 us burst reads as 0 and a 4 us burst as 1, with 1 us gaps. The receive coil is resonated on chip, a threshold-compensated Cockcroft-Walton rectifier turns the on-off keyed carrier into a baseband pulse on det_p, and a PMOS-input detector compares det_p with a threshold that a 5-bit DAC sets on det_n. The detector is a diode-loaded PMOS preamp at 20 nA a side into an output stage at three times that current, whose NMOS mirror outputs are cascoded so that its output node swings from rail to rail, and det_n carries a 0.3 pF filter against det's own edges. The detector output det clocks an eight-bit shift register on its falling edge, and a delay line supplies the data, so a burst longer than the delay line's delay D reads as 1. The delay line charges a capacitor from four unit currents and compares it with a reference of six unit currents in rppd, through a PMOS pair with a mirror load and a common-source second stage, so that D follows R C and not the supply or the device thresholds. At power-up a successive-approximation search trims the threshold with the carrier off. While the SAR holds dec_rst_n low, the DAC holds its switched-off groups' drains at vss, so that a code change does not kick the bias node pb, and at the release it snaps them to vdd with a capacitor on pb that returns their charge. During reset and the settling clocks the SAR holds its boost output high, which charges the rectifier's threshold compensation from about 18 unit currents so that it settles before the search. Settling lasts at least 24 clocks and until the bias's ready output has been high for 20 synchronised clocks, because ready rises when the bias loop starts and pb settles up to about 17 us later. When ready has not been counted by the 36th clock after rst_n, the SAR ends calibration with cal_fail. Each trial of the search holds a code for 4 us, and det is sampled on the falling clock edge 3.5 us into it and decided on at the trial's last rising edge.

```
            +------+   +-----------+  det_p  +------------------ core -----------------+
 coil ==rf==| tank |---| rectifier |----+--->| detector --det--+--> delay line --dly,gap-+--+
            +------+   +-----------+    |    |    ^ det_n      |                        |  |
                          clamp --------+    |   dac <-- bias --+                        |  |
                                             +---^---------------------------------------+  |
                                   code[4:0] |   | det                                      v
                       clk, rst_n --> sar ---+   +-------------> decoder (8 + 1 dfrbp, match) --> wake
                                         \--- dec_rst_n -------->          ^ id[3:0], clear
```

Every block is a hand-written SPICE subcircuit in `circuits/`, sized on sg13_lv devices. The calibration logic is synthesisable SystemVerilog in `rtl/sar.sv`, mapped by Yosys onto the kit's standard cells. The core (bias, detector, DAC and delay line) is drawn by `layout/core.py`, a gdstk script that places the kit's PCell devices: the detector's input pair as a common-centroid cross-quad with dummies, the DAC's unit sources as a common-centroid array with the bias and delay-line units beside it, and every rppd and rhigh resistor as one serpentine.

![core layout](doc/core_layout.png)

## Results

Every figure below comes from ngspice, from `signoff run signoff/daywur.toml` in the CI run of commit 3d7f848 on a clean clone (.ci/run with HOME empty), unless a row names another run. That run ended in SIGNOFF FAIL daywur (exit 2), with SIGNOFF PASS core: besides the rows that stand in signoff/pending, the calibration bench stopped at ff_hot and one ff_hot sample of the threshold bench stopped, both with timestep too small. Commit 3d7f848 was followed by 365a06e, which keeps the packet mismatch samples at ss_cold alone, 02bf21e, which runs the calibration bench at reltol 3e-5, and fa7619e, which runs the threshold bench's code steps at reltol 3e-5; the two stopped runs were repeated on it by `signoff sim` (rows below). CI was then run whole once more, on commit 984269f (which changed documents alone since fa7619e), on a clean clone with HOME empty: SIGNOFF PASS core and SIGNOFF OPEN daywur, exit 0, where everything that failed stands in signoff/pending. In that run every calibration and threshold run finished at every corner, and each row's worst, least and greatest figure equals the table's to the digits printed; the packet mismatch rows there ran two samples at ss_cold. The packet, noise, threshold, DAC, response, delay, calibration, idle, decoder and start-up rows simulate the drawn core (bias, detector, DAC and delay line) as extracted by Magic from its layout, with its exactly parallel fingers merged into instances with m (see Simulation time), with the tank, rectifier, clamp, decoder and the SAR as schematics or RTL. signoff's own table calls these figures "on the schematic", because the configuration is of kind models, but its notes and each run's cells.spice show the core extracted. Two benches still use the core's schematic blocks (the rectifier's and the bias-leak bench), because their decks find no operating point or need the schematic's device names there; they hold no row, so CI does not run them. The core is DRC clean and LVS matched, and core_delay is met on its extracted netlist (`signoff run signoff/core.toml` in the same CI run, SIGNOFF PASS). No figure here comes from the model, which is not built yet.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| wake_0110 | wake at least 1 | 1 at every corner, register 10010110, decode margin 0.81 (tt), 1.43 (ss_cold), 0.60 us (ff_hot) | every corner, extracted core | met |
| wake_0111 | wake at most 0 | 0 at every corner, register 10010111 | every corner, extracted core | met |
| wake_1110 | wake at most 0 | 0 at every corner, register 10011110 | every corner, extracted core | met |
| wake_0110_edges, _0111, _1110 and their _register rows (the project's own) | exactly 8 det falling edges, no register bit unlike the packet after any shift or at the end | 8 and 0 for the three packets at every corner | every corner, extracted core | met |
| wake_0100_tt, _edges and _register (the project's own) | wake at most 0, 8 edges, no bit unlike the packet | 0, 8, 0 (register 10010100) | tt, extracted core | met |
| wake_0110_margin (the project's own) | at least 0.504 us (0.3 us plus 3 sigma of D) | 0.81 (tt), 1.43 (ss_cold), 0.60 (ff_hot) | every corner, extracted core | met |
| wake_0110_gap_low (the project's own) | det low at least 0.4 us in every 1 us gap | 0.52 (tt), 0.69 (ss_cold), 0.66 (ff_hot) | every corner, extracted core | met |
| wake_0110_mismatch, _edges, _register, _margin (the project's own) | wake, 8 edges, no bit unlike the packet and a positive margin in every sample | wake and 8 edges in all four, no register error, margins 0.91 to 1.44 us (in the CI run of 3d7f848, two samples at tt and two at ss_cold); in the CI run of 984269f, two samples at ss_cold, both woke with 8 edges and no register error, margins 0.99 and 1.44 us | ss_cold, 2 samples, extracted core | met |
| decoder_match, _clear, _joined (the project's own) | wake 1, then 0 after clear, 0 from two joined packets | 1, 0, 0, 8 det edges | tt, extracted core | met |
| decode_14mv_0110, _0111, _1110 (stretch) | wake 1, 0, 0 | 1, 0, 0 at every corner (`make stretch` on commit 64cf6d8, outside CI, with the earlier detector, doc/stretch.rst) | every corner, extracted core | not rerun, pending in CI |
| idle_power | at most 500 nW | 402.39 nW, over the 250 nW design sum (stretch row) | tt, extracted core | met; design sum pending |
| noise | at most 1000 uV rms | 217.0 (tt, code 14), 226.0 (ss_cold, 13), 236.7 (ff_hot, 17) at the detector's out, just below the trip of the calibrated code, with out's noise over 1 kHz to 10 MHz divided by the gain from det_p to out at 1 kHz | every corner, extracted core | met |
| threshold | 5 to 27 mV | 13.10 (tt, final code 14), 13.24 (ss_cold, 13), 12.77 (ff_hot, 17) | every corner, extracted core | met |
| threshold_mismatch | 5 to 27 mV | 12.43 to 19.63 mV over 20 samples | tt, 20 samples, extracted core | met |
| threshold_mismatch_corners (the project's own) | 5 to 27 mV | 12.27 to 18.01 mV at ss_cold over 20 samples; at ff_hot 13.28 to 16.64 mV over the 19 that finished, sample 8 stopped with timestep too small at the coil during the code steps; on commit fa7619e all 60 samples of the three corners finished, 12.43 to 19.63 (tt), 12.27 to 18.01 (ss_cold) and 13.27 to 16.64 mV (ff_hot) (`signoff sim` of threshold at the three corners with 20 samples) | ss_cold and ff_hot, 20 samples each, extracted core | met at ss_cold; at ff_hot met on the later commit |
| threshold_code (the project's own) | final code equal to the static trip code plus four, both directions | 0 at every corner (trip codes 10, 9 and 13) | every corner, extracted core | met |
| dac_step_min | at least 2 mV | 2.95 (tt), 2.95 (ss_cold), 2.43 (ff_hot), each code held 20 us | every corner, extracted core | met |
| dac_step_max | at most 4.8 mV | 3.00 (tt), 3.01 (ss_cold), 2.69 (ff_hot) | every corner, extracted core | met |
| dac_settle (the project's own) | at most 0.25 of a step | 0.64 (tt), 0.73 (ss_cold), 0.59 (ff_hot) where the SAR samples det, 3.5 us into a trial | every corner, extracted core | missed, pending |
| detector_rise_4_steps, _fall_4_steps (the project's own) | at most 0.2 us | 0.34 and 0.34 (tt), 0.47 and 0.43 (ss_cold), 0.27 and 0.30 us (ff_hot) | every corner, extracted core | missed, pending |
| detector_rise_1_step, _fall_1_step (the project's own) | at most 2 us | 0.57 and 0.95 (tt), 0.61 and 1.23 (ss_cold), 0.56 and 0.79 us (ff_hot) | every corner, extracted core | met |
| delay | 1.6 to 3.0 us | 2.32 (tt), 2.75 (ss_cold), 1.91 (ff_hot) | every corner, extracted core | met |
| core_delay | 1.6 to 3.0 us | met at every corner (`signoff run signoff/core.toml`, same CI run) | every corner, extracted core | met |
| calibration_time | at most 100 us | 55.50 (tt), 55.50 (ss_cold); at ff_hot the CI run stopped with timestep too small at 45.8 us, and at reltol 3e-5 the bench gave 55.32 (`signoff sim` of calibration at each corner, commit 02bf21e: 55.50, 55.50 and 55.32 us; the CI run of 984269f gave 55.32 to 55.50 us) | every corner, extracted core | met on the later commit |
| calibration_pass (the project's own) | cal_fail at most 0 | 0 at tt and ss_cold, and 0 at ff_hot on commit 02bf21e and in the CI run of 984269f | every corner, extracted core | met on the later commit |
| bias_startup | at most 20 us (reference current within 2% of final, from the supply crossing 1.08 V) | 17.39 (tt), 19.70 (ss_cold), 17.87 (ff_hot) on the 10 us ramp, at most 0.81 on the 1 ms ramp | every corner, both ramps, extracted core | met |
| model_width, logic and flow rows | | not built yet | | pending |

The search's final code is 14 at tt, 13 at ss_cold and 17 at ff_hot in the threshold, calibration, noise, response and packet benches of the CI run of 3d7f848, and the threshold bench's static trip code, measured on 10 us code steps down and up with det_p at rest and the DAC's off groups still held, is four under it at each corner. The response bench reads the trip of the final code from below and from above by bisection (12.57 and 12.60 mV at tt, 12.47 and 12.53 mV at ss_cold, 12.33 and 12.34 mV at ff_hot), so the detector has no hysteresis; the threshold bench's hysteresis_mv, 0.76 to 1.39 mV, is det's lag on its 0.5 mV/us sweep. Held exactly at its trip, the receiver oscillates through pb (design failure notes), which is why the noise bench takes its point just below it.

The packet benches count det's falling edges after calibration and read the decoder's eight register bits 0.2 us after every shift and at the end, and they print the per-bit figures; in the CI run of 3d7f848 every packet counted 8 edges and held its bits after every shift. D ranged over 2.26 to 2.30 us at tt, 2.68 to 2.73 us at ss_cold and 1.89 to 1.91 us at ff_hot, E, the detector pulse's mean lengthening, was 0.42 to 0.43 (tt), 0.26 to 0.27 (ss_cold) and 0.31 us (ff_hot), and det was low for at least 0.50 us in every 1 us gap. The matching packet also woke at ff with 1.32 V and 0 C and at ss with 1.08 V and 70 C (doc/crossings.rst), and 2 us after cal_done at tt (`signoff sim` of wake_early_0110 on commit 4a0679d, margin 0.83 us).

The drawn core covers 73,545 um2 (core.area_um2 in the CI run of 3d7f848). Magic's extraction of that layout (`make pex` on commit 3d7f848) puts 0.26 fF from det to det_n and 0.22 fF from det to the detector's PMOS mirror gate, against 0.35 and 0.81 fF on the first drawing of the decided detector (commit d0a0d33), which made det chatter (design failure notes). `signoff run signoff/core.toml` also plants two faults in copies of the project, a missing via stack under the capacitors' bottom plates (caught by LVS) and one ramp unit drawn with its width as its length (caught by core_delay).

The front end's own benches print figures that no row holds. From `signoff sim signoff/daywur.toml BENCH --corner C` on the circuits of commit 9152ab5, before the detector and the DAC were changed, with the rectifier and clamp as schematics:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rectifier x (trip swing over steady swing, 20 mV induced) | 0.213 | 0.204 | 0.294 |
| rectifier time constant R_bleed (C_out + C_pump/3), us | 0.195 | 0.102 | 0.288 |
| rectifier fall from the envelope to the trip level, us | 0.360 | 0.289 | 0.347 |
| det_p steady, mV | 69.2 | 61.0 | 39.7 |
| replica node against its final level at the end of settling, mV | 1.24 | 0.14 | 3.26 |
| clamp leakage at det_p = 60 mV, pA | | 0.063 | 16.6 |
| det_p peak at 1 V induced, mV | | 781 | 649 |

The crossings of the specification's ranges are recorded in `doc/crossings.rst`, from a run on the schematic with the earlier, diode-loaded delay-line comparator and the detector's cross pair; with the revised comparator only the delay line's bench was run again (D 1.76 to 2.62 us), and of the circuits in this tree only the matching packet was run, at the two crossings added last. The same file records the delay line's 20-sample mismatch run at tt: D 2.07 to 2.35 us, standard deviation 0.068 us.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf | analog input | tank top, the coil connects between rf and vss |
| clk | input | 1 MHz calibration clock from the host, may stop once cal_done is high |
| rst_n | input | power-on reset from the host, calibration starts when it rises |
| id[3:0] | input | node ID, id[3] is received first |
| clear | input | clears the register and wake (host acknowledge) |
| wake | output | high from the last shift of a matching packet until the next packet's first bit, clear or reset |
| cal_done | output | threshold trimmed and decoder armed |
| cal_fail | output | the search failed its re-test twice or ended at a range end, threshold not trusted |

Packets must be spaced by at least 6.5 us of silence, because the delay line's gap timer clears the shift register between packets.

## Building and testing

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with d_cosim and the Icarus shim, Icarus Verilog, Yosys, Python 3 with numpy and pytest, a Python with the klayout module and gdstk (`$PYTHON_EXE`), and `signoff`, the sign-off tool, on the PATH. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the device tables, the SAR's gate netlist and its SPICE and the SAR's Icarus image for d_cosim, draws and extracts the core, then runs the matching packet at typical and prints the register after every shift, det's falling edges and wake |
| `make check` | the test command: the layout, its extraction with merged fingers, pytest, `signoff run` on every configuration in `signoff/` (the receiver's `daywur.toml` and the drawn core's `core.toml`), the wall and CPU time of every bench, and `signoff/pending` |
| `make layout` | draws the core into `build/layout/core.gds` and writes the schematic that its LVS compares, without the estimated wire loads |
| `make pex` | takes Magic's extraction of the drawn core (`signoff extract`) and writes it with its exactly parallel fingers merged, `build/layout/core_pex.spice`, which the benches simulate |
| `make strong-field` | the recorded strong-field run at 200 mV and 1 V induced |
| `make corners` | the packet and block benches at ss_cold and ff_hot, outside CI |
| `make crossings` | each block's shortest bench at the six crossings of `benches/crossings.toml`, outside CI |
| `make mismatch` | ten mismatch samples of wake_0110 and wake_0111 at each corner, the delay line over 20 samples at ss_cold and ff_hot, and the matching packet 2 us after cal_done at each corner, outside CI |
| `make blocks` | the rectifier, clamp and decoder benches at the three corners, outside CI |
| `make stretch` | the 14 mV stretch packets at the three corners, outside CI, recorded in `doc/stretch.rst` |

`.ci/run` installs what the project uses and runs `make check`.

## Simulation time

The benches simulate the drawn core as Magic extracts it, with its exactly parallel fingers merged: `make pex` takes Magic's netlist of the core from `signoff extract layout/magic.toml core` (a configuration that names no netlist of the project's) and `daywur/parallel.py` writes every group of devices that share all their nodes, their model and every size as one instance with m, with Magic's capacitors and resistors as they are. The configurations name the result as the core's `extracted` netlist, which `signoff run` compares with the schematic and with Magic's capacitance. A merged instance is the same circuit at every corner; under mismatch the kit draws one width and length deviation for it, where its fingers drew one each (design failure notes). Every run also puts 1e14 ohm from every node to ground (`rshunt`, 12 fA at 1.2 V), without which the merged netlist stopped the packet calibration at tt (hand run, design failure notes).

The packet benches run gear from one shared body, `benches/packet_body.sp`. They search at reltol 1e-5 and chgtol 1e-14 up to 61 us, while the decoder is held in reset, because at 1e-4 and at 3e-5 some decks stopped with timestep too small during the search, with no node named (design failure notes), then run the packet at reltol 1e-4 and chgtol 1e-16. Every run and resume is checked against the time it should have reached, and a deck that falls short quits at once. Once cal_done is high the control script holds the host clock's source high, as a host may, and the packet starts at 112 us, after the latest calibration that the specification allows. The calibration bench runs at reltol 3e-5, chosen on ff_hot, where 1e-4 and 1e-5 both stopped. The threshold bench replays the search at reltol 1e-4, measures the static trip code at 3e-5 and sweeps det_p at 1e-5, because the coil's node stopped some samples at other settings (design failure notes). The decoder bench runs gear at reltol 1e-4 and chgtol 1e-16, because trapezoidal steps flipped its wake flip-flop with no clock edge. Every other bench runs gear at reltol 1e-5, and every run sets `xtrtol=7`. On the extracted core the benches that start at full supply (noise, dac, threshold, response) take their operating point from a 200 us transient with 100 ns steps (`optran`), because Newton, gmin and source stepping find none there at ss_cold and ff_hot; the noise bench's operating points at its noise point are 600 us transients. The 14 mV stretch packets run outside CI, in `make stretch`.

The CI run of commit 984269f on a clean clone (`.ci/run` with HOME empty, on the 8-core machine) took 3,202 s and 343.7 CPU-minutes of benches, and that of commit 3d7f848 took 2,466 s and 261.9 CPU-minutes and failed on the two stops that the following commits addressed; both are over the budget of about 200 CPU-minutes and 30 minutes (signoff/pending). The benches whose decks did not change between the two commits took 1.41 times the CPU time in the later run (4,051 against 2,873 CPU-s), so the two columns compare benches only at a ratio of about that much. Each figure is one thread a run, from the wall-time report that `make check` prints.

| Bench | Runs | CPU-seconds, 984269f | CPU-seconds, 3d7f848 | CPU-seconds, 4d957a2 |
|---|---|---|---|---|
| wake_0110 (with its mismatch samples), wake_0111, wake_1110 | 11 (13 in 3d7f848, with four samples) | 9,547 | 8,357 | 4,104 (9 runs) |
| threshold | 63 | 5,471 | 3,528 | 748 (23 runs) |
| wake_0100 | 1 | 782 | 562 | 420 |
| noise | 3 | 720 | 458 | 45 |
| calibration | 3 | 774 | 395 (ff_hot stopped) | 431 |
| response | 3 | 536 | 380 | |
| decoder | 1 | 477 | 365 | |
| delay_line | 3 | 391 | 275 | 255 |
| startup | 6 | 344 | 273 | 272 |
| dac | 3 | 370 | 263 | 132 |
| idle | 1 | 348 | 236 | 217 |
| core's delay_line, with the planted ramp fault | 6 | 865 | 623 | 465 |

The packet runs are 57% of the total in the run of 3d7f848 and 50% in that of 984269f, which keeps two of their mismatch samples (ss_cold) where the earlier run had four; the threshold bench is 27% of the later run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: tank, rectifier, clamp, bias, detector, dac, delay_line, decoder, then core and the top `daywur` |
| `benches/` | ngspice testbenches, one a row, the packet decks' shared body (`packet_body.sp`), the threshold's trim search, the SAR's d_cosim wrapper and the crossings and stretch configurations |
| `rtl/` | the SAR in SystemVerilog |
| `flow/` | the SAR's synthesis script |
| `daywur/` | device tables, the gate-netlist generator, the merge of the core's parallel fingers and the wall-time report |
| `tests/` | pytest tests, with `cases/` for inputs written here |
| `signoff/` | the sign-off configurations of the receiver and the core, the locked limit tables and the pending list |
| `layout/` | the core's gdstk script, and the configuration from which `make pex` takes Magic's extraction |
| `doc/` | the design review tables, the design failure notes, the crossings and stretch records and the layout plot |

`model/` is reserved for the real-number model, which does not exist yet.
