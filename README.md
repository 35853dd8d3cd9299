# Daywur

Daywur is an addressed wake-up receiver IP for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It listens to a 13.56 MHz inductive link with no clock running, decodes an 8-bit pulse-width-coded packet and asserts wake when the packet is header 1001 followed by the node's 4-bit ID. A 1 us burst reads as 0 and a 4 us burst as 1, with 1 us gaps. The receive coil is resonated on chip, a threshold-compensated Cockcroft-Walton rectifier turns the on-off keyed carrier into a baseband pulse on det_p, and a PMOS-input detector compares det_p with a threshold that a 5-bit DAC sets on det_n. The detector output det clocks an eight-bit shift register on its falling edge, and a delay line supplies the data, so a burst longer than the delay line's delay D reads as 1. The delay line charges a capacitor from a unit current and compares it with a reference of three unit currents in rppd, so that D follows R C and not the supply or the device thresholds. At power-up a successive-approximation search trims the threshold with the carrier off. During reset and the 24 settling clocks the SAR holds its boost output high, which charges the rectifier's threshold compensation from about 18 unit currents so that it settles before the search.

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

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout), simulated in ngspice by `signoff run signoff/daywur.toml` in the CI run of commit e175d45 on a clean clone. The core is not drawn yet, so no figure comes from an extracted layout, although several rows of the specification ask for one. The model is not built yet, so none comes from the model. The table sums up what that run's `signoff run` printed for each row.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| wake_0110_tt | wake at least 1 | 1, received 10010110 | tt | met |
| wake_0111_tt | wake at most 0 | 0, received 10010111 | tt | met |
| wake_1110_tt | wake at most 0 | 0, received 10011110 | tt | met |
| wake_0100_tt (the project's own) | wake at most 0 | 0, received 10010100 | tt | met |
| wake_0110 | wake at least 1 | 1 at tt and ff_hot, no value at ss_cold (det never rises) | every corner | not measured, pending |
| wake_0111 | wake at most 0 | 0 at tt and ff_hot, no value at ss_cold (det never rises) | every corner | not measured, pending |
| wake_1110 | wake at most 0 | 0 at tt and ff_hot (ff_hot misreads one bit), no value at ss_cold | every corner | not measured, pending |
| idle_power | at most 500 nW | 174.7 nW, inside the 250 nW design sum (`signoff sim signoff/daywur.toml idle --corner tt` on the benches of commit 155560d, 14 minutes, because the CI run of e175d45 timed out on this bench) | tt | met |
| noise | at most 1000 uV rms | 687 (ff_hot), 543 (tt), 489 (ss_cold) | every corner | met |
| threshold | 5 to 27 mV | 12.9 at ss_cold, no trip measured at tt and ff_hot | every corner | not measured, pending |
| threshold_mismatch | 5 to 27 mV | no trip measured in most of the 20 samples | tt, 20 samples | not measured, pending |
| dac_step_min | at least 2 mV | 2.48 (ss_cold), 2.55 (tt), 3.47 (ff_hot) | every corner | met |
| dac_step_max | at most 4.8 mV | 3.98 (ff_hot), 3.39 (tt), 3.58 (ss_cold) | every corner | met |
| delay | 1.6 to 3.0 us | 1.19 (ff_hot), 2.25 (tt), 2.92 (ss_cold) | every corner | not met, pending |
| calibration_time | at most 100 us | 55.3 to 55.5 | every corner | met |
| calibration_pass (the project's own) | cal_fail at most 0 | 0 | every corner | met |
| bias_startup | at most 20 us | 20.7 (tt, 10 us ramp), 87 (ff_hot, 1 ms ramp) | every corner, both ramps | not met, pending |
| model_width | at most 10% | no model yet | every corner | pending |
| decode_14mv_0110 (stretch) | wake at least 1 | 1 at tt, 0 at ff_hot, no value at ss_cold | every corner | printed |
| decode_14mv_0111, decode_14mv_1110 (stretch) | wake at most 0 | 0 at tt and ff_hot, no value at ss_cold | every corner | printed |
| logic and flow rows | | not built yet | tt | pending |

The rows that are not met yet, and every part that is not built yet, are listed in `signoff/pending` with their reasons. Two findings stand behind the packet rows. At ss_cold det never rises during a packet, so no packet is decoded and those runs give no value. At ff_hot the packet 1001 1110 was received as 1001 1010, which still gives no wake but is a wrong decode. Both stand with the corner work that comes next.

The front end's own benches print figures that no row holds. They are run by `make blocks`, outside CI.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rectifier x (trip swing over steady swing, 20 mV induced) | 0.27 | 0.28 | 0.48 |
| rectifier rise, us | 0.19 | 0.16 | 0.21 |
| rectifier fall, us | 0.26 | 0.23 | 0.16 |
| det_p steady, mV | 48.9 | 47.0 | 27.0 |
| det_p ripple peak to peak, mV | 94.7 | 70 | 62 |
| rf peak at 20 mV induced, mV | 119 | 109 | 96 |
| clamp leakage at det_p = 60 mV, pA | 0.20 | 0.003 | 16.6 |
| det_p peak at 1 V induced, mV | 768 | 864 | 651 |
| rf peak at 1 V induced, V | 1.02 | 1.09 | 0.93 |

The tt rectifier figures come from `signoff sim signoff/daywur.toml rectifier --corner tt` with the detector as its load. The other rectifier figures and all clamp figures come from the same decks run through a private configuration while det_p was still loaded by a 50 fF stand-in for the detector, so they will move a little when `make blocks` is run again.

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
| `make` | builds the device tables, the SAR's gate netlist and its SPICE, the SAR's Icarus image for d_cosim and the packet decks, then runs the matching packet at typical and prints the decoded bits and wake |
| `make check` | the test command: the layout, pytest, `signoff run` on every configuration in `signoff/` (the receiver's `daywur.toml` and the drawn core's `core.toml`), the wall and CPU time of every bench, and `signoff/pending` |
| `make layout` | draws the core into `build/layout/core.gds` and writes the schematic that its LVS compares, without the estimated wire loads |
| `make strong-field` | the recorded strong-field run at 200 mV and 1 V induced |
| `make corners` | the packet and block benches at ss_cold and ff_hot, outside CI |
| `make crossings` | each block's shortest bench at the four crossings of `benches/crossings.toml`, outside CI |
| `make blocks` | the rectifier, clamp and decoder benches at the three corners, outside CI |

`.ci/run` installs what the project uses and runs `make check`.

## Simulation time

The tt packet bench (wake_0110) took 950 s on one thread in the CI run of commit e175d45, with eight runs side by side on the project's 8-core machine, at reltol 1e-5 (the design failure notes say why). The packet runs took 12 to 17 minutes each, and 24,800 s of single-thread run time were spent in all. That CI run took 63 minutes and ended in SIGNOFF FAIL, because the idle bench ran past its 20-minute limit (its entry in the wall-time list shows only up to its log's last write, 5.5 s). The idle bench now runs at reltol 1e-4 with a 60-minute limit, and the packet benches have a 45-minute limit. No whole CI run has been made of that change, so the CI time after it is not measured yet. It is above the 30 minutes that the specification aims at.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: tank, rectifier, clamp, bias, detector, dac, delay_line, decoder, then core and the top `daywur` |
| `benches/` | ngspice testbenches, one a row, the threshold's trim search, the packet deck generator, the SAR's d_cosim wrapper and the crossings configuration |
| `rtl/` | the SAR in SystemVerilog |
| `flow/` | the SAR's synthesis script |
| `daywur/` | device tables, the gate-netlist generator and the wall-time report |
| `tests/` | pytest tests, with `cases/` for inputs written here |
| `signoff/` | the sign-off configurations of the receiver and the core, the locked limit tables and the pending list |
| `layout/` | the core's gdstk script |
| `doc/` | the design review tables, the design failure notes, the crossings record and the layout plot |

`model/` is reserved for the real-number model, which does not exist yet.
