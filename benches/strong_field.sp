strong field at 200 mV and 1 V induced

.param induced_peak=0.2
vdd vdd 0 {vdd}
xbias vdd 0 pb nb ready bias

* coil and induced carrier
* 4 us burst, 1 us gap, 1 us burst, with 50 ns envelope edges
venvelope envelope 0 pwl(0 0 0.5u 0 0.55u 1 4.55u 1 4.6u 0 5.6u 0 5.65u 1 6.65u 1 6.7u 0)
binduced induced 0 v=v(envelope)*induced_peak*sin(2*pi*13.56meg*time)
rcoil induced coil 17
lcoil coil rf 4u

xtank rf 0 tank
xrectifier rf det_p pb 0 vdd 0 rectifier
xclamp det_p 0 clamp
* stands in for the detector input until the detector block exists
xdetector det_p 0 cparasitic c=50f

* one-period average of det_p
gintegral 0 integral det_p 0 1
cintegral integral 0 1u
tdelay integral 0 delayed 0 z0=1k td=73.746n
rdelay delayed 0 1k

.control
* the first-stage drain and the second-stage reverse gate voltage stand for the ladder stress
save v(rf) v(det_p) v(integral) v(delayed) v(xrectifier.n1) v(xrectifier.n2) v(xrectifier.g2)
let period = 1/13.56meg

* 200 mV induced
tran 0.5n 7u 0 2n
let average = (v(integral) - v(delayed))*1e-6/period
meas tran rest avg v(det_p) from=0.2u to=0.5u
meas tran rf_top max v(rf)
meas tran rf_bottom min v(rf)
meas tran det_p_top max v(det_p)
meas tran falling when average=rest+13m fall=1 from=4.575u
meas tran first_node max v(xrectifier.n1)
let gate_source = v(xrectifier.g2) - v(xrectifier.n2)
meas tran gate_low min gate_source
let rf_peak = 0.5*(rf_top - rf_bottom + abs(rf_top + rf_bottom))
let fall_us = (falling - period/2 - 4.575u)*1e6
let ladder = 0.5*(first_node - gate_low + abs(first_node + gate_low))
echo "rf_peak_200mv_v = $&rf_peak"
echo "det_p_peak_200mv_v = $&det_p_top"
echo "fall_200mv_us = $&fall_us"
echo "ladder_peak_200mv_v = $&ladder"

* 1 V induced
alterparam induced_peak=1
reset
tran 0.5n 7u 0 2n
let average = (v(integral) - v(delayed))*1e-6/period
meas tran rest avg v(det_p) from=0.2u to=0.5u
meas tran rf_top max v(rf)
meas tran rf_bottom min v(rf)
meas tran det_p_top max v(det_p)
meas tran falling when average=rest+13m fall=1 from=4.575u
meas tran first_node max v(xrectifier.n1)
let gate_source = v(xrectifier.g2) - v(xrectifier.n2)
meas tran gate_low min gate_source
let rf_peak = 0.5*(rf_top - rf_bottom + abs(rf_top + rf_bottom))
let fall_us = (falling - period/2 - 4.575u)*1e6
let ladder = 0.5*(first_node - gate_low + abs(first_node + gate_low))
echo "rf_peak_1v_v = $&rf_peak"
echo "det_p_peak_1v_v = $&det_p_top"
echo "fall_1v_us = $&fall_us"
echo "ladder_peak_1v_v = $&ladder"
.endc
.end
