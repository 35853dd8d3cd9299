delay line from det to dly and gap, in the core from a supply ramp, loaded by the decoder

vsupply vdd 0 pwl(0 0 10u {vdd})

* det_p stepped by 0.1 V through a source resistance like the bleed resistor
* The first burst comes 55 us after the ramp starts, where calibration would end.
* Then 4 us, 4 us after a 1 us gap, 10 us low and a 1 us burst.
vsource source 0 pwl(0 0 55u 0 55.05u 0.1 59u 0.1 59.05u 0 60u 0 60.05u 0.1 64u 0.1 64.05u 0
+ 74u 0 74.05u 0.1 75u 0.1 75.05u 0)
rsource source det_p 600k

* code 18, because the built-in offset held det high at code 13 at ff_hot
rc4 code4 vdd 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 vdd 1k
rc0 code0 0 1k

* dec_rst_n rises 3 us before the first burst, the earliest a packet can follow it
vrelease release 0 pwl(0 0 52u 0 52.002u {vdd})
rrelease release dec_rst_n 1k

* the core on its own supply, schematic or extracted
vcore vdd core_vdd 0
rreset rst_n vdd 1k
xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready core_vdd 0 core
xdecoder det dly gap 0 vdd vdd 0 0 vdd wake vdd 0 decoder

.control
save vdd det dly gap xdecoder.shift_clock i(vcore)

* The step limit is 20 ns, because at 10 ns the 45 us of bias settling before the first burst
* took half the steps, and the truncation error sets the steps at the edges. At 50 ns the run
* stopped with timestep too small at ss_cold as det first rose, on the core's tolerances.
tran 2n 76u 0 20n
meas tran supply find v(vdd) at=54u
let half = supply/2

* core current at rest before the first burst
meas tran core_current avg i(vcore) from=45u to=55u
let core_current_na = core_current*1e9

* A failed meas leaves no vector, or an old one, so every time starts negative.
let det_rise = -1
let dly_rise = -1
let det_rise_2 = -1
let dly_rise_2 = -1
let det_fall = -1
let clock_rise = -1
let dly_fall = -1
let det_fall_2 = -1
let gap_rise = -1
let det_rise_3 = -1
let gap_fall = -1

* delay of the first and the second burst
meas tran det_rise when v(det)=$&half rise=1 from=54u
meas tran dly_rise when v(dly)=$&half rise=1 from=54u
meas tran det_rise_2 when v(det)=$&half rise=2 from=54u
meas tran dly_rise_2 when v(dly)=$&half rise=2 from=54u

* reset and hold after det falls
meas tran det_fall when v(det)=$&half fall=1 from=54u
meas tran clock_rise when v(xdecoder.shift_clock)=$&half rise=1 from=54u
meas tran dly_fall when v(dly)=$&half fall=1 from=54u

* gap after 10 us low, none in the 1 us gap, and its drop on the next burst
meas tran det_fall_2 when v(det)=$&half fall=2 from=54u
meas tran gap_in_short max v(gap) from=59.5u to=61u
meas tran gap_rise when v(gap)=$&half rise=1 from=64u
meas tran det_rise_3 when v(det)=$&half rise=3 from=54u
meas tran gap_fall when v(gap)=$&half fall=1 from=74u
meas tran dly_short max v(dly) from=74u to=76u

let missing = (det_rise lt 0) + (dly_rise lt 0) + (det_rise_2 lt 0) + (dly_rise_2 lt 0)
let missing = missing + (det_fall lt 0) + (clock_rise lt 0) + (dly_fall lt 0) + (det_fall_2 lt 0)
let missing = missing + (gap_rise lt 0) + (det_rise_3 lt 0) + (gap_fall lt 0)
if missing gt 0
  echo "$&missing edges not found"
  quit 1
end

let delay_us = (dly_rise - det_rise)*1e6
let delay_after_gap_us = (dly_rise_2 - det_rise_2)*1e6
let reset_us = (dly_fall - det_fall)*1e6
let hold_ns = (dly_fall - clock_rise)*1e9
let gap_us = (gap_rise - det_fall_2)*1e6
let gap_clear_us = (gap_fall - det_rise_3)*1e6
let gap_in_short_gap_v = gap_in_short
let dly_on_short_burst_v = dly_short
echo "delay_us = $&delay_us"
echo "delay_after_gap_us = $&delay_after_gap_us"
echo "reset_us = $&reset_us"
echo "hold_ns = $&hold_ns"
echo "gap_us = $&gap_us"
echo "gap_clear_us = $&gap_clear_us"
echo "gap_in_short_gap_v = $&gap_in_short_gap_v"
echo "dly_on_short_burst_v = $&dly_on_short_burst_v"
echo "core_current_na = $&core_current_na"
.endc
.end
