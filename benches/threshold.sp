threshold above the rectifier rest level after calibration, sar through its rtl
vsupply vdd 0 pwl(0 0 10u {vdd})
vreset reset 0 pwl(0 0 {10u*1.08/vdd+1u} 0 {10u*1.08/vdd+1.002u} {vdd})
rreset reset rst_n 1k
xpin_reset rst_n 0 cparasitic c=10f

vclock clock_b 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
xhost clk clock_b cal_done vdd 0 sg13g2_nor2_1

* coil with no carrier, the front end sets the rest level of det_p
lcoil 0 coil 4u
rcoil coil rf 17.0
xtank rf 0 tank
xrect rf det_p pb vdd 0 rectifier
xclamp det_p 0 clamp

* after calibration, a slow triangle lifts det_p through 2 Mohm
vprobe probe 0 pwl(0 0 100u 0 140u 0.1 180u 0)
rprobe probe det_p 2meg

xcore det_p code4 code3 code2 code1 code0 det dly gap pb vdd 0 core
xdec det dly gap 0 vdd vdd 0 0 dec_rst_n wake vdd 0 decoder
xsar clk rst_n det code4 code3 code2 code1 code0 dec_rst_n cal_done cal_fail vdd 0 sar
.include circuits/core.sp
.include benches/sar_cosim.sp

.tran 5n 180u 0 50n
.save v(vdd) v(cal_done) v(cal_fail) v(det) v(det_p) v(xcore.det_n)
.save v(code4) v(code3) v(code2) v(code1) v(code0)
.control
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran done when v(cal_done)=$&half rise=1
let late = done gt 99u
if late
  echo "calibration did not end before the probe ramp"
  quit 1
end
meas tran fail_level find v(cal_fail) at=99u
let cal_fail = fail_level gt half

let code = 0
meas tran level0 find v(code0) at=99u
let code = code + 1*(level0 gt half)
meas tran level1 find v(code1) at=99u
let code = code + 2*(level1 gt half)
meas tran level2 find v(code2) at=99u
let code = code + 4*(level2 gt half)
meas tran level3 find v(code3) at=99u
let code = code + 8*(level3 gt half)
meas tran level4 find v(code4) at=99u
let code = code + 16*(level4 gt half)
let trip_code = code - 5

* rest level, then the trip on the way up and the release on the way down
meas tran rest find v(det_p) at=99u
meas tran reference find v(xcore.det_n) at=99u
meas tran trip when v(det)=$&half rise=1 from=100u
meas tran release when v(det)=$&half fall=1 from=140u
meas tran det_p_trip find v(det_p) at=trip
meas tran det_p_release find v(det_p) at=release
let above_rest_mv = (det_p_trip - rest)*1e3
let hysteresis_mv = (det_p_trip - det_p_release)*1e3
let offset_mv = (reference - det_p_trip)*1e3
let rest_mv = rest*1e3
echo "above_rest_mv = $&above_rest_mv"
echo "rest_mv = $&rest_mv"
echo "final_code = $&code"
echo "trip_code = $&trip_code"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "cal_fail = $&cal_fail"
.endc
.end
