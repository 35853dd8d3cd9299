# Daywur

Daywur is an addressed wake-up receiver IP for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It listens to a 13.56 MHz inductive link with no clock running, decodes an 8-bit pulse-width-coded packet and asserts wake when the packet is header 1001 followed by the node's 4-bit ID. A 1 us burst reads as 0 and a 4 us burst as 1, with 1 us gaps. The receive coil is resonated on chip, a threshold-compensated Cockcroft-Walton rectifier turns the on-off keyed carrier into a baseband pulse on det_p, and a PMOS-input detector compares det_p with a threshold that a 5-bit DAC sets on det_n. The detector output det clocks an eight-bit shift register on its falling edge, and a current-starved delay line supplies the data, so a burst longer than the delay line's delay D reads as 1. At power-up a successive-approximation search trims the threshold with the carrier off.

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

Every block is a hand-written SPICE subcircuit in `circuits/`, sized on sg13_lv devices. The calibration logic is synthesisable SystemVerilog in `rtl/sar.sv`, mapped by Yosys onto the kit's standard cells.

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout), simulated in ngspice by `signoff sim signoff/daywur.toml BENCH --corner tt`. The core is not drawn yet, so no figure comes from an extracted layout. The model is not built yet, so none comes from the model.

RESULTS_TABLE

The rows that are not met yet, and every part that is not built yet, are listed in `signoff/pending` with their reasons.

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

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with d_cosim and the Icarus shim, Icarus Verilog, Yosys, Python 3 with numpy and pytest, and `signoff`, the sign-off tool, on the PATH. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the device tables, the SAR's gate netlist and its SPICE, the SAR's Icarus image for d_cosim and the packet decks, then runs the matching packet at typical and prints the decoded bits and wake |
| `make check` | the test command: pytest, `signoff run` on every configuration in `signoff/`, the wall time of every bench, and `signoff/pending` |
| `make strong-field` | the recorded strong-field run at 200 mV and 1 V induced |
| `make corners` | the shortest benches at ss_cold and ff_hot, outside CI |

`.ci/run` installs what the project uses and runs `make check`.

## Simulation time

TIMING_TEXT

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: tank, rectifier, clamp, bias, detector, dac, delay_line, decoder, then core and the top `daywur` |
| `benches/` | ngspice testbenches, one a row, the packet deck generator and the SAR's d_cosim wrapper |
| `rtl/` | the SAR in SystemVerilog |
| `flow/` | the SAR's synthesis script |
| `daywur/` | device tables, the gate-netlist generator and the wall-time report |
| `tests/` | pytest tests, with `cases/` for inputs written here |
| `signoff/` | the sign-off configuration, the locked limit table and the pending list |
| `doc/` | the design review table and the design failure notes |

`model/` and `layout/` are reserved for the real-number model and the core's gdstk script, neither of which exists yet.
