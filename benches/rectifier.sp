rectifier at 20 mV induced

vdd vdd 0 {vdd}
xbias vdd 0 pb nb bias

* coil and induced carrier
* 4 us burst, 1 us gap, 1 us burst, with 50 ns envelope edges
venvelope envelope 0 pwl(0 0 0.5u 0 0.55u 1 4.55u 1 4.6u 0 5.6u 0 5.65u 1 6.65u 1 6.7u 0)
binduced induced 0 v=v(envelope)*20m*sin(2*pi*13.56meg*time)
rcoil induced coil 17
lcoil coil rf 4u

xtank rf 0 tank
xrectifier rf det_p pb vdd 0 rectifier
xclamp det_p 0 clamp
* loaded by the detector, with det_n at code 13 from the dac
xdetector det_p det_n pb det vdd 0 detector
xdac code4 code3 code2 code1 code0 pb det_n vdd 0 dac
rc4 code4 0 1k
rc3 code3 vdd 1k
rc2 code2 vdd 1k
rc1 code1 0 1k
rc0 code0 vdd 1k
xload det_b det vdd 0 sg13g2_inv_1

* one-period average of det_p
* crossings are taken on the average because the pump ripple exceeds the trip level
gintegral 0 integral det_p 0 1
cintegral integral 0 1u
tdelay integral 0 delayed 0 z0=1k td=73.746n
rdelay delayed 0 1k

.control
save v(rf) v(det_p) v(integral) v(delayed)
tran 0.5n 7u 0 2n
let period = 1/13.56meg
let average = (v(integral) - v(delayed))*1e-6/period

meas tran rest avg v(det_p) from=0.2u to=0.5u
meas tran steady avg average from=4u to=4.55u
meas tran ripple_top max v(det_p) from=4u to=4.55u
meas tran ripple_bottom min v(det_p) from=4u to=4.55u
meas tran rf_top max v(rf) from=4u to=4.55u
let trip = rest + 13m
meas tran rising when average=trip rise=1
meas tran falling when average=trip fall=1

* burst edges are taken at the envelope midpoints, and the average lags by half a period
let x_ratio = 13m/(steady - rest)
let rise_us = (rising - period/2 - 0.525u)*1e6
let fall_us = (falling - period/2 - 4.575u)*1e6
let det_p_mv = (steady - rest)*1e3
let ripple_mv = (ripple_top - ripple_bottom)*1e3
let rf_peak_mv = rf_top*1e3
echo "x_ratio = $&x_ratio"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "det_p_mv = $&det_p_mv"
echo "det_p_ripple_mv = $&ripple_mv"
echo "rf_peak_mv = $&rf_peak_mv"
.endc
.end
