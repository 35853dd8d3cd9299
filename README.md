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

Every figure below comes from ngspice, from `signoff run signoff/daywur.toml` in the CI run of commit 4d957a2 on a clean clone (.ci/run with HOME empty, exit 0, SIGNOFF PASS core and SIGNOFF OPEN daywur, whose open rows all stand in signoff/pending), unless a row names another run. The packet, noise, threshold, DAC, delay, calibration, idle and start-up rows simulate the drawn core (bias, detector, DAC and delay line) as extracted by Magic from its layout, with its exactly parallel fingers merged into instances with m (see Simulation time), with the tank, rectifier, clamp, decoder and the SAR as schematics or RTL. signoff's own table calls these figures "on the schematic", because the configuration is of kind models, but its notes and each run's cells.spice show the core extracted. Three benches still use the core's schematic blocks (the rectifier's, the decoder's and the bias-leak bench), because their decks find no operating point or need the schematic's device names there; they hold no row, so CI does not run them. The core is DRC clean and LVS matched, and core_delay is met on its extracted netlist (`signoff run signoff/core.toml` in the same CI run, SIGNOFF PASS). No figure here comes from the model, which is not built yet.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| wake_0110 | wake at least 1 | 1 at every corner, register 10010110, decode margin 0.18 (ff_hot), 0.42 (tt), 1.14 us (ss_cold) | every corner, extracted core | met |
| wake_0111 | wake at most 0 | 0 at every corner, register 10010111 | every corner, extracted core | met |
| wake_1110 | wake at most 0 | 0 at every corner, register 10011110 | every corner, extracted core | met |
| wake_0110_edges, _0111, _1110 and their _register rows (the project's own) | exactly 8 det falling edges, no register bit unlike the packet after any shift or at the end | 8 and 0 for the three packets at every corner | every corner, extracted core | met |
| wake_0100_tt, _edges and _register (the project's own) | wake at most 0, 8 edges, no bit unlike the packet | 0, 8, 0 (register 10010100) | tt, extracted core | met |
| decode_14mv_0110, _0111, _1110 (stretch) | wake 1, 0, 0 | 1, 0, 0 at every corner, 8 edges and the register right in every run, decode margin 0.92 to 1.24 us (`make stretch` on commit 64cf6d8, outside CI, doc/stretch.rst) | every corner, extracted core | met outside CI, pending in CI |
| idle_power | at most 500 nW | 270.73 nW with the bias's ready buffer, over the 250 nW design sum (stretch row) | tt, extracted core | met; design sum pending |
| noise | at most 1000 uV rms | 698.9 (tt), 690.4 (ss_cold), 770.9 (ff_hot) at code 12 | every corner, extracted core | met |
| threshold | 5 to 27 mV | 12.21 (tt, final code 15), 13.95 (ss_cold, 14), 10.65 (ff_hot, 19) | every corner, extracted core | met |
| threshold_mismatch | 5 to 27 mV | 9.557 to 19.014 mV over 20 samples | tt, 20 samples, extracted core | met |
| dac_step_min | at least 2 mV | 2.76 (tt), 2.91 (ss_cold), 2.31 (ff_hot), each code held 20 us | every corner, extracted core | met |
| dac_step_max | at most 4.8 mV | 3.21 (tt), 3.06 (ss_cold), 2.89 (ff_hot) | every corner, extracted core | met |
| dac_settle (the project's own) | at most 0.25 of a step | 2.48 (tt), 2.92 (ss_cold), 2.11 (ff_hot) where the SAR samples det, 3.5 us into a trial | every corner, extracted core | missed, pending |
| delay | 1.6 to 3.0 us | 2.30 (tt), 2.73 (ss_cold), 1.90 (ff_hot) | every corner, extracted core | met |
| core_delay | 1.6 to 3.0 us | 2.30 (tt), 2.73 (ss_cold), 1.90 (ff_hot) (`signoff run signoff/core.toml`, same CI run) | every corner, extracted core | met |
| calibration_time | at most 100 us | 55.50 (tt), 56.50 (ss_cold), 55.32 (ff_hot), with the SAR waiting for the bias's ready | every corner, extracted core | met |
| calibration_pass (the project's own) | cal_fail at most 0 | 0 | every corner, extracted core | met |
| bias_startup | at most 20 us | 17.5 (tt), 19.8 (ss_cold), 15.3 (ff_hot) on the 10 us ramp, at most 0.74 on the 1 ms ramp | every corner, both ramps, extracted core | met |
| model_width, logic and flow rows | | not built yet | | pending |

The search's final code agrees across the benches at each corner in the CI run of 4d957a2: 15 at tt, 14 at ss_cold and 19 at ff_hot in the threshold bench, in the calibration bench and in every packet bench. The threshold bench replays the search on the transistors at the SAR's own timing, each code held 4 us and det read 3.5 us into it, in one run with the sweep that follows, and rtl/sar.sv in Icarus then takes det as that run sampled it in each trial and must visit the same codes and end at the same code and cal_fail. The DAC bench replays three searches at the same timing and prints how far det_n is from its settled level at each sample. Because the DAC has not settled at the sample (dac_settle), a small change to what loads det_p can move a sample's final code by a step or more (design failure notes, threshold runs stopped at the coil's node).

The packet benches count det's falling edges after calibration and read the decoder's eight register bits 0.2 us after every shift and at the end, and they print the per-bit figures; in the CI run of 4d957a2 every packet counted 8 edges and held its bits after every shift. D ranged over 2.23 to 2.30 us at tt, 2.66 to 2.72 us at ss_cold and 1.87 to 1.90 us at ff_hot. The decode margin at ff_hot, 0.165 to 0.198 us, is under the 0.3 us that the plan's delay budget carries. det fell 0.14 to 0.20 us before the next burst at tt, 0.27 to 0.29 us at ff_hot and 0.42 us at ss_cold, under the plan's 0.55 us, and E, the detector pulse's lengthening, is 0.49 to 0.50 (ss_cold), 0.73 to 0.75 (tt) and 0.66 to 0.67 us (ff_hot) against the plan's 0.45 us, because the drawn wiring slows the detector's falling edge (design failure notes). All three stand in the pending list, as does the detector's hysteresis, which is gone with its cross pair (the threshold bench prints -0.02 to -0.07 mV, which is det's chatter at the trip, pending list).

The drawn core is 263.3 um by 250.5 um (core.area_um2 65,958 in the CI run of 4d957a2), with 2,075 fF of extracted wiring (core.wiring_fF, same run). The detector's preamp nodes carry 11 to 17 fF and its output 2.6 fF (`signoff extract signoff/core.toml core` of this layout, capacitances summed per net by hand); the delay line's comparator nodes 4 to 8 fF and its ramp 23 fF beside a 92 fF capacitor (the same, on the layout of commit 9fce669, whose delay line is unchanged). `signoff run signoff/core.toml` also plants two faults in copies of the project, a missing via stack under the capacitors' bottom plates (caught by LVS) and one ramp unit drawn with its width as its length (caught by core_delay).

The front end's own benches print figures that no row holds. From `signoff sim signoff/daywur.toml BENCH --corner C` on the circuits of commit 9152ab5:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rectifier x (trip swing over steady swing, 20 mV induced) | 0.213 | 0.204 | 0.294 |
| rectifier time constant R_bleed (C_out + C_pump/3), us | 0.195 | 0.102 | 0.288 |
| rectifier fall from the envelope to the trip level, us | 0.360 | 0.289 | 0.347 |
| det_p steady, mV | 69.2 | 61.0 | 39.7 |
| replica node against its final level at the end of settling, mV | 1.24 | 0.14 | 3.26 |
| clamp leakage at det_p = 60 mV, pA | | 0.063 | 16.6 |
| det_p peak at 1 V induced, mV | | 781 | 649 |

The crossings of the specification's ranges are recorded in `doc/crossings.rst`, from a run on the schematic with the earlier, diode-loaded delay-line comparator and the detector's cross pair; with the revised comparator only the delay line's bench was run again (D 1.76 to 2.62 us), and nothing was run at the crossings with the revised detector. The same file records the delay line's 20-sample mismatch run at tt: D 2.07 to 2.35 us, standard deviation 0.068 us.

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

The benches simulate the drawn core as Magic extracts it, with its exactly parallel fingers merged: `make pex` takes Magic's netlist of the core from `signoff extract layout/magic.toml core` (a configuration that names no netlist of the project's) and `daywur/parallel.py` writes every group of devices that share all their nodes, their model and every size as one instance with m, 156 instances for Magic's 393 on the layout of commit 4d957a2, with Magic's capacitors and resistors as they are. The configurations name the result as the core's `extracted` netlist, which `signoff run` compares with the schematic and with Magic's capacitance (pex passed with 2,075 fF of wiring in the CI run of 4d957a2). A merged instance is the same circuit at every corner; under mismatch the kit draws one width and length deviation for it, where its fingers drew one each (design failure notes). Every run also puts 1e14 ohm from every node to ground (`rshunt`, 12 fA at 1.2 V), without which the merged netlist stopped the packet calibration at tt (hand run, design failure notes).

The packet benches run gear at reltol 1e-4 and chgtol 1e-16 from one shared body, `benches/packet_body.sp`. On trapezoidal steps at the same tolerances the register lost bits with its clock low at ff_hot, also when damped with xmu 0.4, and at trtol 1 the run stopped during the calibration. The decoder bench runs gear at the same tolerances, because trapezoidal steps flipped its wake flip-flop with no clock edge, and the drawn core's configuration runs gear at the same tolerances, because reltol 1e-5 stopped at ss_cold (the design failure notes give the runs). Every other bench runs gear at reltol 1e-5, the calibration bench at reltol 1e-4 as the packets' calibration does, and every run sets `xtrtol=7`. The packet benches calibrate up to 61 us at the default chgtol of 10 fC, while the decoder is held in reset, then set the deck's own tolerances; once cal_done is high the control script holds the host clock's source high, as a host may, and the packet starts at 112 us, after the latest calibration that the specification allows. The threshold rows are one run a sample that replays the search and sweeps det_p; its coil has its resistance first, so that no capacitance sits on the node inside it. The idle bench takes a 1 ns time step in the receiver's run. On the extracted core the benches that start at full supply (noise, dac, threshold) take their operating point from a 200 us transient with 100 ns steps (`optran`), because Newton, gmin and source stepping find none there at ss_cold and ff_hot. The 14 mV stretch packets run outside CI, in `make stretch`.

The CI run of commit 4d957a2 on a clean clone (`.ci/run` with HOME empty, on the 8-core machine) exited 0 with "ci wall time: 1358 s", SIGNOFF PASS core and SIGNOFF OPEN daywur, whose open rows all stand in signoff/pending, and its wall-time report gave 7,088.1 CPU-seconds in benches, 118.1 CPU-minutes, within the budget of 200 CPU-minutes and 30 minutes. At that rate a 2-core machine needs about an hour for the benches. The clean-clone CI run of commit f5eecec, before the merge, took 2,332 s and 208.9 CPU-minutes on the same machine, and runs on this machine spread by 8 to 15% between runs. Each figure is one thread a run, from the wall-time report that `make check` prints.

| Bench | Runs | CPU-seconds, 4d957a2 | CPU-seconds, f5eecec |
|---|---|---|---|
| wake_0110, wake_0111, wake_1110 | 9 | 4,104 (412 to 482 each) | 6,671 |
| threshold | 23 | 748 (27 to 42 each) | 2,039 |
| calibration | 3 | 431 | 629 |
| wake_0100 | 1 | 420 | 657 |
| startup | 6 | 272 | 440 |
| delay_line | 3 | 255 | 401 |
| idle | 1 | 217 | 335 |
| dac | 3 | 132 | 407 |
| noise | 3 | 45 | 108 |
| core's delay_line, with the planted ramp fault | 6 | 465 | 849 |

The ten packet runs are 64% of the total, most of it the packet's 20 us of carrier. In a hand run at tt of wake_0110's deck from the CI run of f5eecec (signoff's start-up file, Magic's extraction of the core before the merge) the calibration up to cal_done at 64.5 us took 7,271 timepoints, the wait to the packet about 780, and the packet about 22,000.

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
