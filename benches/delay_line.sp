delay line from det to dly and gap, loaded by the decoder

vdd vdd 0 {vdd}

* det_p stepped through a source resistance like the bleed resistor, the detector at code 13
* bursts of 4 us, 4 us after a 1 us gap, then 10 us low and a 1 us burst
vsource source 0 pwl(0 0 1u 0 1.05u 0.05 5u 0.05 5.05u 0 6u 0 6.05u 0.05 10u 0.05 10.05u 0
+ 20u 0 20.05u 0.05 21u 0.05 21.05u 0)
rsource source det_p 600k
rc4 code4 0 1k
rc3 code3 vdd 1k
rc2 code2 vdd 1k
rc1 code1 0 1k
rc0 code0 vdd 1k
xcore det_p code4 code3 code2 code1 code0 det dly gap pb vdd 0 core
xdecoder det dly gap 0 vdd vdd 0 0 vdd wake vdd 0 decoder
.include circuits/core.sp

.control
save vdd det dly gap xdecoder.shift_clock
tran 1n 22u 0 1n
meas tran supply find v(vdd) at=100n
let half = supply/2

* delay of the first and the second burst
meas tran det_rise when v(det)=$&half rise=1
meas tran dly_rise when v(dly)=$&half rise=1
meas tran det_rise_2 when v(det)=$&half rise=2
meas tran dly_rise_2 when v(dly)=$&half rise=2

* reset and hold after det falls
meas tran det_fall when v(det)=$&half fall=1
meas tran clock_rise when v(xdecoder.shift_clock)=$&half rise=1
meas tran dly_fall when v(dly)=$&half fall=1

* gap after 10 us low, and its drop on the next burst
meas tran det_fall_3 when v(det)=$&half fall=2
meas tran gap_rise when v(gap)=$&half rise=1 from=10u
meas tran det_rise_3 when v(det)=$&half rise=3
meas tran gap_fall when v(gap)=$&half fall=1 from=20u
meas tran dly_short max v(dly) from=20u to=21.3u

let delay_us = (dly_rise - det_rise)*1e6
let delay_after_gap_us = (dly_rise_2 - det_rise_2)*1e6
let reset_us = (dly_fall - det_fall)*1e6
let hold_ns = (dly_fall - clock_rise)*1e9
let gap_set_us = (gap_rise - det_fall_3)*1e6
let gap_clear_us = (gap_fall - det_rise_3)*1e6
let dly_on_short_burst_v = dly_short
echo "delay_us = $&delay_us"
echo "delay_after_gap_us = $&delay_after_gap_us"
echo "reset_us = $&reset_us"
echo "hold_ns = $&hold_ns"
echo "gap_set_us = $&gap_set_us"
echo "gap_clear_us = $&gap_clear_us"
echo "dly_on_short_burst_v = $&dly_on_short_burst_v"
.endc
.end
